// ============================================================================
// oscillator.cpp  band tuning curves and phase integration
// ============================================================================
#include "oscillator.hpp"

#include <cmath>
#include <stdexcept>
#include <utility>

namespace loopsim {

namespace {

const double longest_piece = 0.5e-9;

// Four-point Gauss-Legendre on [-1, 1]
const double gauss_node[4]   = {-0.8611363115940526, -0.3399810435848563,
                                0.3399810435848563,  0.8611363115940526};
const double gauss_weight[4] = {0.3478548451374538, 0.6521451548625461,
                                0.6521451548625461, 0.3478548451374538};

std::array<MonotoneCubic, 16> tuning_curves(const Params& params)
{
    std::array<MonotoneCubic, 16> curves;
    for (int band = 0; band < 16; ++band) {
        std::vector<double> volts;
        std::vector<double> freqs;
        for (const auto& point : params.tuning[band]) {
            volts.push_back(point.vtune);
            freqs.push_back(point.freq);
        }
        if (params.mid_only[band]) {
            volts = {params.window_low, params.window_high};
            freqs = {freqs.front(), freqs.front()};
        }
        curves[band] = MonotoneCubic(volts, freqs);
    }
    return curves;
}

}  // namespace

Oscillator::Oscillator(const Params& params) : curves_(tuning_curves(params))
{
    for (const auto& point : params.startup_error) {
        record_times_.push_back(point.time);
        record_errors_.push_back(point.error);
    }
}

void Oscillator::restart_record(double enabled_at)
{
    if (record_times_.empty())
        throw std::logic_error("the oscillator has no start-up record");
    recording_ = true;
    enabled_at_ = enabled_at;
}

double Oscillator::startup_error(double time) const
{
    return recording_ ? linear(record_times_, record_errors_, time - enabled_at_) : 0.0;
}

void Oscillator::drift_toward(const Params& other, std::function<double(double)> weight)
{
    drifted_ = tuning_curves(other);
    weight_ = std::move(weight);
}

double Oscillator::frequency_at(int band, double vtune, double time) const
{
    double freq = frequency(band, vtune);
    if (weight_) {
        double share = weight_(time);
        if (share > 0)
            freq += share * (drifted_.at(band).value(vtune) - freq);
    }
    return recording_ ? freq * (1 + linear(record_times_, record_errors_, time - enabled_at_)) : freq;
}

double Oscillator::frequency(int band, double vtune) const
{
    return curves_.at(band).value(vtune);
}

double Oscillator::gain(int band, double vtune) const
{
    return curves_.at(band).slope(vtune);
}

double Oscillator::cycles(int band, const std::function<double(double)>& vtune, double start,
                          double span) const
{
    if (span <= 0)
        return 0.0;

    int pieces = static_cast<int>(std::ceil(span / longest_piece));
    double width = span / pieces;
    double total = 0;
    for (int piece = 0; piece < pieces; ++piece) {
        double centre = start + (piece + 0.5) * width;
        double sum = 0;
        for (int i = 0; i < 4; ++i) {
            double at = centre + 0.5 * width * gauss_node[i];
            sum += gauss_weight[i] * frequency_at(band, vtune(at), at);
        }
        total += 0.5 * width * sum;
    }
    return total;
}

double effective_vtune(const TuningLag& lag, double vtune, double lagged, const std::vector<double>& slow)
{
    if (slow.size() != lag.slow.size())
        throw std::invalid_argument("one lagged vtune is needed for each slow tap term");
    double volts = lag.a * vtune + (1 - lag.a) * lagged;
    for (size_t k = 0; k < slow.size(); ++k)
        volts -= lag.slow[k].share * (vtune - slow[k]);
    return volts;
}

std::complex<double> lag_factor(const TuningLag& lag, std::complex<double> s)
{
    std::complex<double> factor = (1.0 + s * lag.a * lag.tau) / (1.0 + s * lag.tau);
    for (const auto& term : lag.slow)
        factor -= term.share * s * term.tau / (1.0 + s * term.tau);
    return factor;
}

}  // namespace loopsim
