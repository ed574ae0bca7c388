// ============================================================================
// loopgain.cpp  open-loop crossover and phase margin
// ============================================================================
#include "loopgain.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace {

const double pi = 3.14159265358979323846;

void require(bool condition, const std::string& what)
{
    if (!condition)
        throw std::invalid_argument(what);
}

}  // namespace

Crossover crossover(const std::vector<double>& freq, const std::vector<std::complex<double>>& z,
                    const LoopGain& gain)
{
    // Inputs
    require(std::isfinite(gain.kvco) && gain.kvco > 0, "K_VCO must be positive");
    require(std::isfinite(gain.icp) && gain.icp > 0, "pump current must be positive");
    require(std::isfinite(gain.divide) && gain.divide >= 1, "divide ratio must be at least 1");
    require(std::isfinite(gain.delay) && gain.delay >= 0, "delay must be zero or more");
    require(freq.size() == z.size(), "frequency and impedance tables differ in length");
    require(freq.size() >= 2, "impedance table needs at least two points");
    for (std::size_t k = 0; k < freq.size(); ++k) {
        require(std::isfinite(freq[k]) && freq[k] > 0, "frequencies must be positive");
        require(k == 0 || freq[k] > freq[k - 1], "frequencies must rise");
        require(std::isfinite(z[k].real()) && std::isfinite(z[k].imag()) && std::abs(z[k]) > 0,
                "impedance must be finite and not zero");
    }

    // Log gain and unwrapped phase of Z at every point
    double scale = gain.icp * gain.kvco / gain.divide;
    std::vector<double> level(freq.size());
    std::vector<double> phase(freq.size());
    for (std::size_t k = 0; k < freq.size(); ++k) {
        level[k] = std::log(scale * std::abs(z[k]) / (2 * pi * freq[k]));
        phase[k] = std::arg(z[k]);
        if (k > 0)
            phase[k] = phase[k - 1] + std::remainder(phase[k] - phase[k - 1], 2 * pi);
    }
    if (!(level.front() > 0))
        throw std::runtime_error("open-loop gain is below unity at the first frequency");

    // First fall through unity, exact on the segment
    for (std::size_t k = 0; k + 1 < freq.size(); ++k) {
        if (!(level[k] > 0 && level[k + 1] <= 0))
            continue;
        double share = level[k] / (level[k] - level[k + 1]);
        double unity = std::exp(std::log(freq[k]) + share * std::log(freq[k + 1] / freq[k]));
        double angle = phase[k] + share * (phase[k + 1] - phase[k]) - pi / 2 - 2 * pi * unity * gain.delay;
        return {unity, 180.0 + angle * 180.0 / pi};
    }
    throw std::runtime_error("open-loop gain stays above unity to the last frequency");
}
