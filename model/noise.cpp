// ============================================================================
// noise.cpp  closed-loop phase noise and integrated jitter
// ============================================================================
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace loopsim {

namespace {

const double pi              = 3.14159265358979323846;
const double boltzmann       = 1.380649e-23;
const double zero_celsius    = 273.15;
const int    grid_per_decade = 400;

// Crystal at the reference: -130 dBc/Hz at 10 kHz, falling 20 dB a decade
// onto a -150 dBc/Hz floor
const double crystal_offset_hz = 10e3;
const double crystal_close_in  = 1e-13;
const double crystal_floor     = 1e-15;

double parse_number(const std::string& text, const std::string& where)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw NoiseError(where + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

// ----------------------------------------------------------------------------
// Noise file
// ----------------------------------------------------------------------------
NoiseInputs read_noise(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw NoiseError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_noise(text.str(), path);
}

NoiseInputs parse_noise(const std::string& text, const std::string& source)
{
    const std::map<std::string, size_t> sizes = {
        {"band", 1}, {"vtune", 1}, {"trim", 1}, {"vco_white", 1}, {"vco_flicker", 1},
        {"pump_noise", 1 + pump_groups.size()}};
    NoiseInputs inputs;
    std::set<std::string> seen;
    std::istringstream lines(text);
    std::string line;
    for (int count = 1; std::getline(lines, line); ++count) {
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;

        std::string where = source + ":" + std::to_string(count);
        auto size = sizes.find(fields[0]);
        if (size == sizes.end() || fields.size() != size->second + 1)
            throw NoiseError(where + ": bad record '" + line + "'");
        if (fields[0] != "pump_noise" && !seen.insert(fields[0]).second)
            throw NoiseError(where + ": " + fields[0] + " given twice");
        std::vector<double> values;
        for (size_t i = 1; i < fields.size(); ++i)
            values.push_back(parse_number(fields[i], where));

        const std::string& key = fields[0];
        if (key == "band" || key == "trim") {
            if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] > 15)
                throw NoiseError(where + ": " + key + " runs from 0 to 15");
            (key == "band" ? inputs.band : inputs.trim) = static_cast<int>(values[0]);
        } else if (key == "vtune") {
            inputs.vtune = values[0];
        } else if (key == "vco_white") {
            inputs.vco_white = values[0];
        } else if (key == "vco_flicker") {
            inputs.vco_flicker = values[0];
        } else {
            if (!inputs.pump.empty() && values[0] <= inputs.pump.back().freq)
                throw NoiseError(where + ": pump noise frequencies must rise");
            PumpNoisePoint point{values[0], std::vector<double>(values.begin() + 1, values.end()), 0};
            for (double group : point.groups) {
                if (!(group >= 0))
                    throw NoiseError(where + ": pump noise of a group must not be negative");
                point.density += group;
            }
            inputs.pump.push_back(point);
            seen.insert(key);
        }
    }

    for (const auto& entry : sizes)
        if (!seen.count(entry.first))
            throw NoiseError(source + " lacks " + entry.first);
    if (!(inputs.vco_white > 0) || inputs.vco_flicker < 0)
        throw NoiseError(source + ": oscillator noise must be positive");
    for (const auto& point : inputs.pump)
        if (!(point.freq > 0 && point.density > 0))
            throw NoiseError(source + ": pump noise must be positive");
    if (inputs.pump.size() < 2 || inputs.pump.front().freq > jitter_low_hz
        || inputs.pump.back().freq < jitter_high_hz)
        throw NoiseError(source + ": pump noise must span 10 kHz to 62.5 MHz");
    return inputs;
}

// ----------------------------------------------------------------------------
// Sources at the output
// ----------------------------------------------------------------------------
double reference_noise(double freq)
{
    double ratio = crystal_offset_hz / freq;
    return crystal_close_in * ratio * ratio + crystal_floor;
}

LoopNoise::LoopNoise(const Params& params, const NoiseInputs& inputs)
    : inputs_(inputs),
      loop_(linear_loop(params, inputs.band, inputs.vtune, inputs.trim)),
      kelvin_(params.temp + zero_celsius)
{
}

// Log-log between the measured points
double LoopNoise::pump_density(double freq) const
{
    const auto& table = inputs_.pump;
    if (freq < table.front().freq || freq > table.back().freq)
        throw NoiseError("pump noise asked outside its table");
    size_t k = 1;
    while (k + 1 < table.size() && table[k].freq < freq)
        ++k;
    double share = std::log(freq / table[k - 1].freq) / std::log(table[k].freq / table[k - 1].freq);
    return std::exp(std::log(table[k - 1].density)
                    + share * std::log(table[k].density / table[k - 1].density));
}

NoiseShares LoopNoise::at(double freq) const
{
    std::complex<double> s(0, 2 * pi * freq);
    std::complex<double> open = loop_.open_loop(freq);
    double error = std::norm(1.0 + open);
    std::complex<double> tune = loop_.vtune_to_phase(s);
    std::complex<double> z = loop_.filter.transimpedance(s);

    NoiseShares shares;
    shares.vco = (inputs_.vco_white / (freq * freq) + inputs_.vco_flicker / (freq * freq * freq)) / error;
    shares.reference = reference_noise(freq) * std::norm(loop_.n * open / (1.0 + open));

    // Pump current in lock, into vctrl
    shares.pump = 0.5 * pump_density(freq) * std::norm(z * tune) / error;

    // R1 enters as a current into vctrl, R3 in series with the vtune load
    std::complex<double> y_zero = 1.0 / (loop_.values.r1 + 1.0 / (s * loop_.values.c1));
    std::complex<double> y_ctrl = s * loop_.values.at_ctrl() + y_zero;
    std::complex<double> y_load = loop_.load.admittance(s);
    std::complex<double> r3_share = 1.0 / (y_load / y_ctrl + loop_.values.r3 * y_load + 1.0);
    double thermal = 4 * boltzmann * kelvin_;
    double at_vtune = thermal * loop_.values.r1 * std::norm(y_zero * z)
                    + thermal * loop_.values.r3 * std::norm(r3_share);
    shares.filter = 0.5 * at_vtune * std::norm(tune) / error;
    return shares;
}

// ----------------------------------------------------------------------------
// Integration
// ----------------------------------------------------------------------------
double integrated_jitter(const std::function<double(double)>& ssb, double low, double high, double carrier)
{
    if (!(low > 0 && high > low && carrier > 0))
        throw NoiseError("integration needs 0 < low < high and a carrier");
    int steps = std::max(2, static_cast<int>(std::ceil(std::log10(high / low) * grid_per_decade)));
    double step = std::log(high / low) / steps;
    double area = 0;
    double previous = ssb(low) * low;
    for (int k = 1; k <= steps; ++k) {
        double freq = k == steps ? high : low * std::exp(k * step);
        double value = ssb(freq) * freq;
        if (!(value >= 0) || !std::isfinite(value))
            throw NoiseError("phase noise is not a positive number at " + std::to_string(freq) + " Hz");
        area += 0.5 * (previous + value) * step;
        previous = value;
    }
    return std::sqrt(2 * area) / (2 * pi * carrier);
}

}  // namespace loopsim
