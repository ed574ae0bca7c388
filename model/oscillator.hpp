// ============================================================================
// oscillator.hpp  band tuning curves and phase integration
// ============================================================================
#pragma once

#include "interpolate.hpp"
#include "params.hpp"

#include <array>
#include <complex>
#include <functional>
#include <vector>

namespace loopsim {

class Oscillator {
public:
    explicit Oscillator(const Params& params);

    double frequency(int band, double vtune) const;
    double gain(int band, double vtune) const;   // Hz/V
    double low(int band) const { return curves_.at(band).low(); }
    double high(int band) const { return curves_.at(band).high(); }

    // Cycles run from start to start + span while vtune follows the given curve
    double cycles(int band, const std::function<double(double)>& vtune, double start, double span) const;

    // Tuning that moves toward another table as weight(time) goes from 0 to 1
    void drift_toward(const Params& other, std::function<double(double)> weight);
    double frequency_at(int band, double vtune, double time) const;

    // The taps' start-up record runs from the latest rise of en_vco. Before
    // the first rise the taps are taken as settled, as in the step runs.
    void   restart_record(double enabled_at);
    double startup_error(double time) const;

private:
    std::array<MonotoneCubic, 16> curves_;
    std::array<MonotoneCubic, 16> drifted_;
    std::function<double(double)> weight_;
    std::vector<double>           record_times_;
    std::vector<double>           record_errors_;
    bool                          recording_  = false;
    double                        enabled_at_ = 0;
};

// Control voltage the tank sees, from vtune, its fast lag and, for each slow
// tap term, vtune lagged by that term's time constant
double effective_vtune(const TuningLag& lag, double vtune, double lagged,
                       const std::vector<double>& slow = {});

// Tuning gain from vtune over its DC value,
// (1 + s a tau) / (1 + s tau) - sum of share s tau_k / (1 + s tau_k)
std::complex<double> lag_factor(const TuningLag& lag, std::complex<double> s);

}  // namespace loopsim
