// ============================================================================
// params.cpp  parameter file reader
// ============================================================================
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace loopsim {

namespace {

const double voltage_tolerance  = 2e-3;
const int    least_points       = 3;
const double admittance_low_hz  = 100e3;
const double admittance_high_hz = 100e6;
const double max_lag_share      = 1.5;
const double max_tap_share      = 0.5;
const double max_startup_error  = 0.5;

struct Line {
    std::string              source;
    int                      number;
    std::vector<std::string> fields;

    [[noreturn]] void fail(const std::string& why) const
    {
        throw ParamsError(source + ":" + std::to_string(number) + ": " + why);
    }

    double number_at(size_t index) const
    {
        const std::string& text = fields.at(index);
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            fail("'" + text + "' is not a number");
        }
        if (used != text.size() || !std::isfinite(value))
            fail("'" + text + "' is not a number");
        return value;
    }

    int integer_at(size_t index, int low, int high) const
    {
        double value = number_at(index);
        if (value != std::floor(value) || value < low || value > high)
            fail("'" + fields[index] + "' is not an integer from " + std::to_string(low) + " to "
                 + std::to_string(high));
        return static_cast<int>(value);
    }

    void expect(size_t count) const
    {
        if (fields.size() != count + 1)
            fail(fields[0] + " takes " + std::to_string(count) + " values, found "
                 + std::to_string(fields.size() - 1));
    }
};

template <typename Point>
void sort_by_voltage(std::vector<Point>& points, double Point::*voltage)
{
    std::sort(points.begin(), points.end(),
              [voltage](const Point& a, const Point& b) { return a.*voltage < b.*voltage; });
}

template <typename Point>
void check_span(const std::vector<Point>& points, double Point::*voltage, const Params& params,
                const std::string& what, const std::string& source)
{
    if (points.size() < static_cast<size_t>(least_points))
        throw ParamsError(source + ": " + what + " has " + std::to_string(points.size())
                          + " points, needs at least " + std::to_string(least_points));
    for (size_t i = 1; i < points.size(); ++i)
        if (points[i].*voltage - points[i - 1].*voltage < 1e-6)
            throw ParamsError(source + ": " + what + " repeats a control voltage");
    if (points.front().*voltage > params.window_low + voltage_tolerance
        || points.back().*voltage < params.window_high - voltage_tolerance)
        throw ParamsError(source + ": " + what + " does not span the control window");
}

}  // namespace

// ----------------------------------------------------------------------------
// Parsing
// ----------------------------------------------------------------------------
Params parse_params(const std::string& text, const std::string& source)
{
    Params params;
    double vctrl_load = 0;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;

    while (std::getline(stream, raw)) {
        ++number;
        std::string body = raw.substr(0, raw.find('#'));
        std::istringstream words(body);
        Line line{source, number, {}};
        for (std::string word; words >> word;)
            line.fields.push_back(word);
        if (line.fields.empty())
            continue;

        const std::string& key = line.fields[0];
        bool table = key == "tuning" || key == "admittance" || key == "pump" || key == "pump_charge"
                  || key == "tuning_dynamics" || key == "tap_network" || key == "pump_offset"
                  || key == "startup_error";
        if (!table && seen.count(key))
            line.fail("'" + key + "' given twice");
        seen.insert(key);

        if (key == "corner") {
            line.expect(1);
            params.corner = line.fields[1];
        } else if (key == "vdd") {
            line.expect(1);
            params.vdd = line.number_at(1);
        } else if (key == "temp") {
            line.expect(1);
            params.temp = line.number_at(1);
        } else if (key == "f_ref") {
            line.expect(1);
            params.f_ref = line.number_at(1);
        } else if (key == "n_div") {
            line.expect(1);
            params.n_div = line.integer_at(1, 2, 1024);
        } else if (key == "window") {
            line.expect(2);
            params.window_low  = line.number_at(1);
            params.window_high = line.number_at(2);
        } else if (key == "tuning") {
            line.expect(3);
            int band = line.integer_at(1, 0, 15);
            params.tuning[band].push_back({line.number_at(2), line.number_at(3)});
        } else if (key == "admittance") {
            line.expect(4);
            params.admittance.push_back(
                {line.number_at(1), line.number_at(2), line.number_at(3), line.number_at(4)});
        } else if (key == "pump") {
            line.expect(4);
            int trim = line.integer_at(1, 0, 15);
            params.pump[trim].push_back({line.number_at(2), line.number_at(3), line.number_at(4)});
        } else if (key == "pump_charge") {
            line.expect(2);
            params.pump_charge.push_back({line.number_at(1), line.number_at(2)});
        } else if (key == "tuning_dynamics") {
            line.expect(3);
            params.dynamics.push_back({line.number_at(1), line.number_at(2), line.number_at(3)});
        } else if (key == "tap_network") {
            line.expect(3);
            params.taps.push_back({line.number_at(1), line.number_at(2), line.number_at(3)});
        } else if (key == "pump_offset_at") {
            line.expect(2);
            params.offset_trim = line.integer_at(1, 0, 15);
            params.offset_vctrl = line.number_at(2);
        } else if (key == "pump_offset") {
            line.expect(2);
            params.offset_charge.push_back({line.number_at(1), line.number_at(2)});
        } else if (key == "startup_error") {
            line.expect(2);
            params.startup_error.push_back({line.number_at(1), line.number_at(2)});
            size_t count = params.startup_error.size();
            if (count > 1 && !(params.startup_error[count - 1].time > params.startup_error[count - 2].time))
                line.fail("startup_error times must rise from line to line");
        } else if (key == "pump_mode_ratio") {
            line.expect(2);
            params.mode_ratio = {true, line.number_at(1), line.number_at(2)};
            if (!(params.mode_ratio.m100 > 0 && params.mode_ratio.m250 > 0))
                line.fail("pump_mode_ratio values must be positive");
        } else if (key == "filter") {
            line.expect(4);
            params.filter = {line.number_at(1), line.number_at(2), line.number_at(3), line.number_at(4)};
        } else if (key == "vctrl_load") {
            line.expect(1);
            vctrl_load = line.number_at(1);
        } else if (key == "pfd_reset_s") {
            line.expect(1);
            params.pfd_reset = line.number_at(1);
        } else if (key == "pfd_delay_s") {
            line.expect(1);
            params.pfd_delay = line.number_at(1);
        } else if (key == "wide_sample_s") {
            line.expect(1);
            params.wide_sample = line.number_at(1);
        } else {
            line.fail("unknown key '" + key + "'");
        }
    }

    // Required keys
    for (const char* key : {"corner", "vdd", "temp", "f_ref", "n_div", "window", "tuning", "admittance",
                            "pump", "pump_charge", "filter", "vctrl_load", "pfd_reset_s", "pfd_delay_s",
                            "wide_sample_s", "tuning_dynamics", "startup_error"})
        if (!seen.count(key))
            throw ParamsError(source + ": missing '" + key + "'");

    // Ranges
    auto positive = [&](double value, const std::string& what) {
        if (!(value > 0))
            throw ParamsError(source + ": " + what + " must be positive");
    };
    positive(params.vdd, "vdd");
    positive(params.f_ref, "f_ref");
    positive(params.pfd_reset, "pfd_reset_s");
    positive(params.pfd_delay, "pfd_delay_s");
    positive(params.wide_sample, "wide_sample_s");
    positive(params.filter.r1, "R1");
    positive(params.filter.c1, "C1");
    positive(params.filter.c2, "C2");
    positive(params.filter.r3, "R3");
    if (!(vctrl_load >= 0))
        throw ParamsError(source + ": vctrl_load must not be negative");
    params.filter.c_ctrl = vctrl_load;
    if (!(params.window_low > 0 && params.window_high > params.window_low
          && params.window_high < params.vdd))
        throw ParamsError(source + ": window must lie inside 0 to vdd");

    // Tables. A band mapped at mid control alone is kept for the band
    // search, and runs flat at that frequency.
    for (int band = 0; band < 16; ++band) {
        auto& points = params.tuning[band];
        sort_by_voltage(points, &TuningPoint::vtune);
        if (points.size() == 1 && std::abs(points[0].vtune - params.mid_control()) < voltage_tolerance) {
            params.mid_only[band] = true;
            positive(points[0].freq, "tuning frequency");
            continue;
        }
        check_span(points, &TuningPoint::vtune, params, "tuning of band " + std::to_string(band), source);
        for (const auto& point : points)
            positive(point.freq, "tuning frequency");
    }
    for (int trim = 0; trim < 16; ++trim) {
        auto& points = params.pump[trim];
        sort_by_voltage(points, &PumpPoint::vctrl);
        check_span(points, &PumpPoint::vctrl, params, "pump at trim " + std::to_string(trim), source);
        for (const auto& point : points)
            if (point.up < 0 || point.down < 0)
                throw ParamsError(source + ": pump currents are given as positive magnitudes");
    }
    sort_by_voltage(params.pump_charge, &ChargePoint::vctrl);
    check_span(params.pump_charge, &ChargePoint::vctrl, params, "pump_charge", source);

    sort_by_voltage(params.dynamics, &DynamicsPoint::vtune);
    for (size_t i = 0; i < params.dynamics.size(); ++i) {
        const auto& point = params.dynamics[i];
        if (!(point.a > 0 && point.a <= max_lag_share))
            throw ParamsError(source + ": tuning_dynamics share a must lie above 0 and at most "
                              + std::to_string(max_lag_share));
        positive(point.tau, "tuning_dynamics time constant");
        if (i > 0 && point.vtune - params.dynamics[i - 1].vtune < 1e-6)
            throw ParamsError(source + ": tuning_dynamics repeats a control voltage");
    }

    // Start-up record of the taps, at least two points from en_vco on
    if (params.startup_error.size() < 2)
        throw ParamsError(source + ": startup_error needs at least two points, found "
                          + std::to_string(params.startup_error.size()));
    if (params.startup_error.front().time < 0)
        throw ParamsError(source + ": startup_error times start at en_vco, so none may be negative");
    for (const auto& point : params.startup_error)
        if (!(std::abs(point.error) < max_startup_error))
            throw ParamsError(source + ": startup_error must lie within +-" + std::to_string(max_startup_error));

    // Tap network, optional
    for (const auto& term : params.taps) {
        positive(term.tau, "tap_network time constant");
        if (!(std::abs(term.share) < max_tap_share))
            throw ParamsError(source + ": tap_network share must lie within +-" + std::to_string(max_tap_share));
    }

    // Charge against phase offset, optional, both signs
    if (!params.offset_charge.empty() || seen.count("pump_offset_at")) {
        if (!seen.count("pump_offset_at") || params.offset_charge.empty())
            throw ParamsError(source + ": pump_offset needs pump_offset_at and its points");
        std::sort(params.offset_charge.begin(), params.offset_charge.end(),
                  [](const OffsetCharge& a, const OffsetCharge& b) { return a.lead < b.lead; });
        int ahead = 0, behind = 0;
        for (size_t i = 0; i < params.offset_charge.size(); ++i) {
            const auto& point = params.offset_charge[i];
            if (point.lead == 0 || point.charge * point.lead <= 0)
                throw ParamsError(source + ": pump_offset charge must carry the sign of a nonzero lead");
            if (i > 0 && point.lead - params.offset_charge[i - 1].lead < 1e-15)
                throw ParamsError(source + ": pump_offset repeats a lead");
            (point.lead > 0 ? ahead : behind) += 1;
        }
        if (ahead < 2 || behind < 2)
            throw ParamsError(source + ": pump_offset needs at least two leads of each sign");
    }

    auto sets = admittance_sets(params);
    if (sets.size() < 3)
        throw ParamsError(source + ": admittance needs 3 control voltages, found "
                          + std::to_string(sets.size()));
    for (const auto& set : sets) {
        if (set.size() < static_cast<size_t>(least_points))
            throw ParamsError(source + ": admittance at " + std::to_string(set.front().vtune)
                              + " V has too few frequencies");
        for (const auto& point : set)
            if (!(point.freq > 0) || point.capacitance < 0)
                throw ParamsError(source + ": admittance point with a bad frequency or capacitance");
        if (set.front().freq > 1.01 * admittance_low_hz || set.back().freq < 0.99 * admittance_high_hz)
            throw ParamsError(source + ": admittance at " + std::to_string(set.front().vtune)
                              + " V does not span 100 kHz to 100 MHz");
    }
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamsError("cannot read parameter file " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

TuningLag tuning_lag_at(const Params& params, double vtune)
{
    const auto& points = params.dynamics;
    TuningLag lag;
    if (points.empty()) {
    } else if (vtune <= points.front().vtune) {
        lag = {points.front().a, points.front().tau, {}};
    } else if (vtune >= points.back().vtune) {
        lag = {points.back().a, points.back().tau, {}};
    } else {
        size_t k = 1;
        while (points[k].vtune < vtune)
            ++k;
        const auto& low = points[k - 1];
        const auto& high = points[k];
        double share = (vtune - low.vtune) / (high.vtune - low.vtune);
        lag = {low.a + share * (high.a - low.a), low.tau + share * (high.tau - low.tau), {}};
    }

    // Tap terms of the control voltage measured nearest
    double nearest = 0;
    double distance = -1;
    for (const auto& term : params.taps)
        if (distance < 0 || std::abs(term.vtune - vtune) < distance) {
            distance = std::abs(term.vtune - vtune);
            nearest = term.vtune;
        }
    for (const auto& term : params.taps)
        if (std::abs(term.vtune - nearest) < voltage_tolerance)
            lag.slow.push_back({term.share, term.tau});
    return lag;
}

std::vector<std::vector<AdmittancePoint>> admittance_sets(const Params& params)
{
    std::map<long, std::vector<AdmittancePoint>> grouped;
    for (const auto& point : params.admittance)
        grouped[std::lround(point.vtune / voltage_tolerance)].push_back(point);

    std::vector<std::vector<AdmittancePoint>> sets;
    for (auto& [key, points] : grouped) {
        std::sort(points.begin(), points.end(),
                  [](const AdmittancePoint& a, const AdmittancePoint& b) { return a.freq < b.freq; });
        sets.push_back(points);
    }
    return sets;
}

}  // namespace loopsim
