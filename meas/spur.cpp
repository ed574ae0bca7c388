// ============================================================================
// spur.cpp  reference tone of a control-voltage record
// ============================================================================
#include "spur.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace {

const double pi = 3.14159265358979323846;

// Linear interpolation at rising times; a repeated time point takes its later value
std::vector<double> resample(const std::vector<double>& time, const std::vector<double>& value,
                             const std::vector<double>& at)
{
    std::vector<double> out;
    out.reserve(at.size());
    std::size_t k = 1;
    for (double t : at) {
        while (k + 1 < time.size() && time[k] < t)
            ++k;
        double span  = time[k] - time[k - 1];
        double share = span > 0 ? (t - time[k - 1]) / span : 1.0;
        out.push_back(value[k - 1] + share * (value[k] - value[k - 1]));
    }
    return out;
}

}  // namespace

// ----------------------------------------------------------------------------
// Tone at the reference frequency
// ----------------------------------------------------------------------------
Tone reference_tone(const std::vector<double>& time, const std::vector<double>& value, double fref,
                    double from, int periods, int points)
{
    if (!(fref > 0) || !std::isfinite(fref))
        throw std::invalid_argument("reference frequency must be positive");
    if (periods < 2)
        throw std::invalid_argument("at least two periods are needed to remove the drift");
    if (points < 8)
        throw std::invalid_argument("at least 8 points a period are needed");
    if (time.size() != value.size() || time.size() < 2)
        throw std::runtime_error("record has fewer than two points");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw std::runtime_error("record time goes back");

    double period = 1.0 / fref;
    double to     = from + periods * period;
    if (from < time.front() || to > time.back() * (1 + 1e-12)) {
        double held = std::max(0.0, (time.back() - std::max(from, time.front())) / period);
        throw std::runtime_error("record holds " + std::to_string(held) + " periods after the start, "
                                 + std::to_string(periods) + " asked");
    }

    // uniform grid over whole periods
    std::size_t count = static_cast<std::size_t>(periods) * points;
    double step = period / points;
    std::vector<double> grid(count);
    for (std::size_t j = 0; j < count; ++j)
        grid[j] = std::min(from + j * step, time.back());
    std::vector<double> samples = resample(time, value, grid);

    // straight drift from the first and last period means
    double first = 0, last = 0;
    for (int j = 0; j < points; ++j) {
        first += samples[j];
        last  += samples[count - points + j];
    }
    double drift = (last - first) / points / ((periods - 1) * period);

    // one bin of the transform, at periods cycles of the record
    double real = 0, imag = 0;
    for (std::size_t j = 0; j < count; ++j) {
        double x     = samples[j] - drift * (grid[j] - from);
        double angle = 2 * pi * static_cast<double>(periods) * static_cast<double>(j) / static_cast<double>(count);
        real += x * std::cos(angle);
        imag -= x * std::sin(angle);
    }
    double amplitude = 2 * std::hypot(real, imag) / static_cast<double>(count);
    return {amplitude, drift};
}

double sideband_dbc(double amplitude, double kvco, double fref)
{
    if (!(kvco > 0) || !std::isfinite(kvco))
        throw std::invalid_argument("K_VCO must be positive");
    if (!(fref > 0) || !std::isfinite(fref))
        throw std::invalid_argument("reference frequency must be positive");
    if (!(amplitude > 0) || !std::isfinite(amplitude))
        throw std::runtime_error("no tone at the reference frequency");
    double beta = kvco * amplitude / fref;
    return 20 * std::log10(beta / 2);
}
