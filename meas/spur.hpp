// ============================================================================
// spur.hpp  reference tone of a control-voltage record
// ============================================================================
#pragma once

#include <vector>

struct Tone {
    double amplitude;  // V, peak of the component at the reference frequency
    double drift;      // V/s, straight drift removed before the transform
};

// Component at fref over a whole number of its periods from `from`. The record
// is resampled at `points` a period and a straight drift, taken from the means
// of the first and last period, is removed first. A tone exactly at fref reads
// exactly, and one a quarter of a bin (fref / periods / 4) away reads at most
// 1 dB low.
Tone reference_tone(const std::vector<double>& time, const std::vector<double>& value, double fref,
                    double from, int periods, int points = 1024);

// Narrowband FM sideband in dBc: beta = kvco * amplitude / fref, 20 log10(beta / 2)
double sideband_dbc(double amplitude, double kvco, double fref);
