// ============================================================================
// loopgain.hpp  open-loop crossover and phase margin
// ============================================================================
#pragma once

#include <complex>
#include <vector>

struct LoopGain {
    double kvco;     // Hz/V
    double icp;      // A
    double divide;   // N
    double delay;    // s, detector sampling delay
};

struct Crossover {
    double frequency;   // Hz, open-loop unity gain
    double margin_deg;
};

// Open loop I_CP K_VCO Z(f) exp(-j 2 pi f delay) / (N j 2 pi f), with Z the
// filter's transimpedance from vctrl current to vtune, loaded, at rising
// frequencies. Between points ln|Z| and the phase of Z are taken as linear in
// ln f. The first fall through unity is reported, and the table must start
// above it.
Crossover crossover(const std::vector<double>& freq, const std::vector<std::complex<double>>& z,
                    const LoopGain& gain);
