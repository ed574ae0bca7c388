// ============================================================================
// logic_cases.cpp  self-checking cases of the logic around the loop
// ============================================================================
#include "analysis.hpp"
#include "loop.hpp"
#include "modes.hpp"
#include "params.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace loopsim;

namespace {

// The cases take pump, filter, load and detector from the synthetic corner and
// change only the band map, because they judge the logic and not the loop.
const char* const base_params   = "tests/cases/model/synthetic.txt";
const char* const map_folder    = "tests/cases/logic/";
const double      run_limit     = 40e-6;
const int         target        = 320;
const double      window_margin = 0.45;
const double      base_top      = 1.35;

// Sequencer timing at the reset values, in clk cycles
const int acquire_cycles   = 2048;
const int discharge_cycles = 32;

struct Outcome {
    bool        passed;
    std::string detail;
};

struct Case {
    std::string             name;
    std::function<Outcome()> run;
};

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// ----------------------------------------------------------------------------
// Corners and band maps
// ----------------------------------------------------------------------------
// The control window is the span of the map, and vdd sits 0.45 V above its top
Params with_map(const std::string& map_text, const std::string& source)
{
    std::ostringstream tuning;
    double low = 1e9, high = -1e9;
    std::istringstream map(map_text);
    for (std::string line; std::getline(map, line);) {
        std::string body = line.substr(0, line.find('#'));
        if (body.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(body);
        int band;
        double volts;
        if (!(words >> band >> volts))
            throw std::runtime_error(source + ": unreadable line '" + line + "'");
        low = std::min(low, volts);
        high = std::max(high, volts);
        tuning << "tuning " << body << "\n";
    }

    std::istringstream base(slurp(base_params));
    std::ostringstream text;
    for (std::string line; std::getline(base, line);) {
        if (line.rfind("tuning ", 0) == 0)
            continue;
        if (line.rfind("vdd ", 0) == 0)
            text << "vdd " << high + window_margin << "\n";
        else if (line.rfind("window ", 0) == 0)
            text << "window " << low << " " << high << "\n";
        else
            text << line << "\n";

        // The flat synthetic pump is carried on to the top of a wider window
        std::istringstream words(line);
        std::string key, first;
        double volts = 0;
        if (line.rfind("pump", 0) == 0 && words >> key >> first) {
            bool charge = key == "pump_charge";
            std::string rest;
            if (!charge)
                words >> volts;
            else
                volts = std::stod(first);
            std::getline(words, rest);
            if (std::abs(volts - base_top) < 1e-6 && high > base_top + 1e-6)
                text << key << " " << (charge ? "" : first + " ") << high << rest << "\n";
        }
    }
    text << tuning.str();
    return parse_params(text.str(), source);
}

Params corner(const std::string& name)
{
    std::string path = std::string(map_folder) + "bandmap_" + name + ".txt";
    std::ifstream probe(path);
    if (!probe)
        throw std::runtime_error("no " + name + " band map (" + path
                                 + "), the vco bench has not been run at that corner");
    return with_map(slurp(path), path);
}

Params tuning_table(const std::string& name)
{
    std::string path = std::string(map_folder) + "tuning_" + name + ".txt";
    std::ifstream probe(path);
    if (!probe)
        throw std::runtime_error("no " + name + " tuning table (" + path + "), run make tuning-tables");
    return with_map(slurp(path), path);
}

Params typical()
{
    return corner("typical");
}

// The synthetic pump is switched by exactly N's ratio, because the cases
// judge the logic
Params in_case_mode(const Params& params, RefMode mode)
{
    Params switched = params;
    switched.mode_ratio = {true, 40.0 / 32, 16.0 / 32};
    return in_mode(switched, mode);
}

double mid_count(const Params& params, int band)
{
    Oscillator oscillator(params);
    double freq = oscillator.frequency(band, params.mid_control());
    return freq / params.n_div * 160 * 2 / params.f_ref;
}

// Bands whose count at mid control is nearest the target; two when they nearly tie
std::vector<int> nearest_bands(const Params& params)
{
    std::vector<std::pair<double, int>> distance;
    for (int band = 0; band < 16; ++band)
        distance.push_back({std::abs(mid_count(params, band) - target), band});
    std::sort(distance.begin(), distance.end());
    std::vector<int> bands = {distance[0].second};
    if (distance[1].first - distance[0].first < 1.0)
        bands.push_back(distance[1].second);
    return bands;
}

// ----------------------------------------------------------------------------
// Loop helpers
// ----------------------------------------------------------------------------
int read_register(Loop& loop, int address)
{
    int value = -1;
    loop.logic().read(address, [&value](int data) { value = data; });
    loop.run_until(loop.time() + 2e-6, [&value]() { return value >= 0; });
    if (value < 0)
        throw std::runtime_error("APB read of " + std::to_string(address) + " did not complete");
    return value;
}

int fail_code(int status)
{
    return (status >> 4) & 7;
}

// Pump enables with their band and the vctrl they end at
struct AcquireWatch {
    std::vector<double> pump_on;
    std::vector<double> pump_off;
    std::vector<int>    bands;
    std::vector<double> end_vctrl;

    // The end vctrl is taken on the last reference edge with the pump on,
    // because preset already pulls vctrl toward mid control by the next one.
    void attach(Loop& loop)
    {
        bool   was_on = false;
        double held   = 0;
        loop.on_ref = [this, &loop, was_on, held](long, double at) mutable {
            bool on = loop.outputs().en_cp;
            if (on && !was_on) {
                pump_on.push_back(at);
                bands.push_back(loop.band());
            }
            if (!on && was_on) {
                pump_off.push_back(at);
                end_vctrl.push_back(held);
            }
            held = loop.vctrl();
            was_on = on;
        };
    }

    std::string acquisitions() const
    {
        std::string text;
        for (std::size_t k = 0; k < pump_on.size(); ++k) {
            text += (text.empty() ? "" : ", ") + format("band %.0f from %.2f us", bands[k], pump_on[k] * 1e6);
            if (k < pump_off.size())
                text += format(" for %.2f us to %.3f V", (pump_off[k] - pump_on[k]) * 1e6, end_vctrl[k]);
        }
        return text.empty() ? "pump never enabled" : text;
    }
};

// One band's tuning squeezed toward its mid-control frequency
Params collapsed_band(const Params& map, int band, double factor)
{
    Params params = map;
    Oscillator oscillator(map);
    double middle = oscillator.frequency(band, map.mid_control());
    for (auto& point : params.tuning[band])
        point.freq = middle + factor * (point.freq - middle);
    return params;
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------
Outcome unreachable_reference()
{
    Params params = corner("typical");
    params.f_ref = 100e6;
    Loop loop(params, LoopSetup{});
    loop.run_until(run_limit, [&]() { return loop.failed_at() >= 0 || loop.locked_at() >= 0; });
    if (loop.failed_at() < 0)
        return {false, loop.locked_at() >= 0 ? "locked to a 100 MHz reference" : "fail never rose"};
    int status = read_register(loop, reg::status);
    return {fail_code(status) == 1,
            format("fail rose at %.2f us with code %.0f", loop.failed_at() * 1e6, fail_code(status))};
}

Outcome lock_at(const std::string& name, RefMode mode = RefMode::mhz125)
{
    Params params = in_case_mode(corner(name), mode);
    Logic logic;
    LogicTables tables = read_tables(logic);
    int entry = tables.trim_entry[table_band(tables, tables.target)];
    std::vector<int> bands = nearest_bands(params);

    ColdStart run = run_coldstart(params, run_limit, nullptr);
    std::string detail = format("band %.0f trim %.0f", run.band, run.trim)
                       + format(" (expected band %.0f, trim %.0f)", bands[0], entry);
    if (!run.locked)
        return {false, "no lock, " + detail};
    bool band_ok = std::find(bands.begin(), bands.end(), run.band) != bands.end();
    bool clean = run.worst <= lock_error_limit;
    return {band_ok && run.trim == entry && clean,
            detail + format(", locked at %.2f us, worst error %.1f ps", run.lock_time * 1e6, run.worst * 1e12)};
}

// Cold starts with the divider's start state in 8 equal steps of its period,
// so the reference meets fb at 8 phases over a period when the pump starts
const double coldstart_limit = 20e-6;

Outcome coldstart_phases(const std::string& name, RefMode mode = RefMode::mhz125)
{
    Params params = in_case_mode(corner(name), mode);
    std::vector<ColdStart> runs = run_coldstart_phases(params, run_limit, 8);
    bool passed = true;
    double earliest = 1, latest = 0;
    int worst = 0;
    std::string misses;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const ColdStart& run = runs[k];
        bool good = run.locked && run.worst <= lock_error_limit && run.lock_time <= coldstart_limit;
        passed = passed && good;
        if (!good)
            misses += format("; phase %.0f ", k) + (run.locked ? format("locked at %.2f us with %.1f ps", run.lock_time * 1e6,
                                                                        run.worst * 1e12)
                                                               : std::string(run.failed ? "failed" : "no lock"));
        if (run.locked) {
            earliest = std::min(earliest, run.lock_time);
            if (run.lock_time > latest) {
                latest = run.lock_time;
                worst = static_cast<int>(k);
            }
        }
    }
    return {passed, format("locked from %.2f to %.2f us", earliest * 1e6, latest * 1e6)
                        + format(", latest at phase %.0f, against %.0f us", worst, coldstart_limit * 1e6) + misses};
}

// Band kept by the search, read when the pump is enabled
int searched_band(const Params& params)
{
    Loop loop(params, LoopSetup{});
    loop.run_until(run_limit, [&]() { return loop.outputs().en_cp || loop.failed_at() >= 0; });
    if (!loop.outputs().en_cp)
        throw std::runtime_error(loop.failed_at() >= 0 ? "fail rose during the search" : "search did not finish");
    return loop.band();
}

// Map scaled so that the target lands at a given count of the unscaled map
Params target_at(const Params& map, double count)
{
    Params params = map;
    for (auto& band : params.tuning)
        for (auto& point : band)
            point.freq *= target / count;
    return params;
}

// Target a fraction of the band step below the faster band: the nearer band must be kept
Outcome step_fraction(const Params& map, int faster, double fraction)
{
    double fast = mid_count(map, faster);
    double slow = mid_count(map, faster + 1);
    Params params = target_at(map, fast - fraction * (fast - slow));
    int expected = fraction < 0.5 ? faster : faster + 1;
    int kept = searched_band(params);
    return {kept == expected, format("band %.0f kept, expected %.0f (counts %.2f and ", kept, expected,
                                     mid_count(params, faster))
                                  + format("%.2f)", mid_count(params, faster + 1))};
}

// Target half-counts away from the midpoint of two bands' counts, positive
// toward the slower band. Either band may be read as nearer within the count's
// own resolution, so the kept band must lie within half a step and one
// half-count of the target.
Outcome midpoint_offset(const Params& map, int faster, double offset)
{
    double fast = mid_count(map, faster);
    double slow = mid_count(map, faster + 1);
    Params params = target_at(map, 0.5 * (fast + slow) - offset);
    int kept = searched_band(params);
    double step = mid_count(params, faster) - mid_count(params, faster + 1);
    double miss = std::abs(mid_count(params, kept) - target);
    bool inside = (kept == faster || kept == faster + 1) && miss <= 0.5 * step + 1.0;
    return {inside, format("band %.0f kept, %.2f half-counts from the target, step %.2f", kept, miss, step)};
}

// Every edge target around the bands next to 4.0 GHz of one corner's map
Outcome corner_edges(const std::string& name)
{
    Params map = corner(name);
    int faster = -1;
    for (int band = 0; band < 15; ++band)
        if (mid_count(map, band) >= target && mid_count(map, band + 1) < target)
            faster = band;
    if (faster < 1)
        return {false, "no band pair brackets the target"};

    std::string detail;
    bool passed = true;
    for (int pair : {faster - 1, faster}) {
        std::vector<Outcome> outcomes = {step_fraction(map, pair, 0.2), step_fraction(map, pair, 0.8),
                                         midpoint_offset(map, pair, 0.2), midpoint_offset(map, pair, -0.2),
                                         midpoint_offset(map, pair, 0.8), midpoint_offset(map, pair, -0.8)};
        for (const auto& outcome : outcomes) {
            passed = passed && outcome.passed;
            if (!outcome.passed)
                detail += (detail.empty() ? "" : "; ") + outcome.detail;
        }
    }
    return {passed, passed ? "12 targets around bands " + std::to_string(faster - 1) + " to "
                                 + std::to_string(faster + 1)
                           : detail};
}

// The first search ends near 14.9 us, and two time-outs of 32.8 us around a
// second search of 14.3 us put fail at about 95 us
const double pump_disabled_fail = 100e-6;

Outcome pump_disabled()
{
    Loop loop(corner("typical"), LoopSetup{});
    loop.pump_disabled = true;
    AcquireWatch watch;
    watch.attach(loop);
    loop.run_until(pump_disabled_fail, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() >= 0)
        return {false, format("locked at %.2f us with the pump off", loop.locked_at() * 1e6)};
    if (loop.failed_at() < 0)
        return {false, format("no lock and no fail in %.0f us; ", pump_disabled_fail * 1e6) + watch.acquisitions()};
    int status = read_register(loop, reg::status);

    // Each acquisition lasts the time-out, within the reference period of the watch
    double timeout = acquire_cycles * 2 * loop.params().ref_period();
    bool timed = watch.pump_on.size() == 2 && watch.pump_off.size() == 2;
    for (std::size_t k = 0; timed && k < 2; ++k)
        timed = std::abs(watch.pump_off[k] - watch.pump_on[k] - timeout) <= 1.5 * loop.params().ref_period();
    return {fail_code(status) == 3 && timed,
            format("no lock, fail at %.2f us with code %.0f; ", loop.failed_at() * 1e6, fail_code(status))
                + watch.acquisitions()};
}

Outcome saturated_fast()
{
    Loop loop(corner("typical"), LoopSetup{});
    loop.run_until(0.1e-6);
    loop.logic().write(reg::manual, 0x80);      // band 0, trim 8
    loop.logic().write(reg::control, 0x07);     // start, auto_relock, manual

    long wide_samples = 0;
    loop.on_ref = [&](long, double) { wide_samples += loop.wide(); };
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0; });
    if (loop.locked_at() >= 0)
        return {false, format("locked at %.2f us on band 0", loop.locked_at() * 1e6)};
    if (loop.band() != 0)
        return {false, format("manual band 0 not in use (band %.0f)", loop.band())};
    return {wide_samples > 100, format("no lock, wide seen on %.0f reference edges, vctrl %.2f V",
                                       wide_samples, loop.vctrl())};
}

// Trim table loaded with each band's own number, so the entry in use names
// the band it was taken from
Outcome trim_entry(const std::string& name)
{
    Params params = corner(name);
    Logic logic;
    LogicTables tables = read_tables(logic);
    int table = table_band(tables, tables.target);

    Loop loop(params, LoopSetup{});
    loop.run_until(0.1e-6);
    for (int k = 0; k < 8; ++k)
        loop.logic().write(reg::trim_table + k, ((2 * k + 1) << 4) | (2 * k));
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() < 0)
        return {false, "no lock"};
    return {loop.trim() == table, format("band %.0f locked with the entry of band %.0f, expected %.0f",
                                         loop.band(), loop.trim(), table)};
}

Outcome relock()
{
    Loop loop(corner("typical"), LoopSetup{});
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0; });
    if (loop.locked_at() < 0)
        return {false, "no first lock"};

    // 10 pC on vctrl moves the oscillator by tens of MHz at once
    double kicked = loop.time();
    loop.filter().inject(10e-12);
    loop.run_until(kicked + 5e-6, [&]() { return !loop.outputs().locked; });
    if (loop.outputs().locked)
        return {false, "locked stayed high after the kick"};
    double lost = loop.time();
    int status = read_register(loop, reg::status);
    bool sticky = status & 2;

    loop.run_until(lost + pump_disabled_fail, [&]() { return loop.outputs().locked || loop.outputs().fail; });
    if (!loop.outputs().locked)
        return {false, "no relock after the loss"};
    return {sticky, format("lost %.2f us after the kick, lost bit %.0f, relocked after %.2f us",
                           (lost - kicked) * 1e6, sticky, (loop.time() - lost) * 1e6)};
}

Outcome fbc_stopped(double stop_at)
{
    Loop loop(corner("typical"), LoopSetup{});
    loop.run_until(stop_at);
    loop.fbc_stopped = true;
    loop.run_until(run_limit, [&]() { return loop.failed_at() >= 0 || loop.locked_at() >= 0; });
    if (loop.failed_at() < 0)
        return {false, loop.locked_at() >= 0 ? "locked without fbc" : "fail never rose"};
    int status = read_register(loop, reg::status);
    return {fail_code(status) == 2,
            format("fail at %.2f us with code %.0f", loop.failed_at() * 1e6, fail_code(status))};
}

// First search window at band 8 with vctrl held at mid control, over ten
// divider phases at start
Outcome odd_counts()
{
    Params params = corner("typical");
    double expected = mid_count(params, 8);
    int odd = 0, even = 0, outside = 0;
    std::string counts;
    for (int step = 0; step < 10; ++step) {
        LoopSetup setup;
        setup.start_cycles = 3.2 * step;
        Loop loop(params, setup);
        loop.filter().set_all(params.mid_control());
        loop.run_until(5e-6);
        int count = read_register(loop, reg::count_low) + 256 * (read_register(loop, reg::count_high) & 1);
        (count % 2 ? odd : even)++;
        outside += std::abs(count - expected) > 1.0;
        counts += " " + std::to_string(count);
    }
    std::string detail = format("expected %.2f, counts", expected) + counts;
    return {odd > 0 && even > 0 && outside == 0, detail};
}

// ----------------------------------------------------------------------------
// Acquisition time-out and bias restart
// ----------------------------------------------------------------------------
// The band kept by the search has its gain cut to a tenth with the target one
// half-count above its mid count, so its vctrl rails and it never locks. Its
// neighbours lie 2.5 half-counts or more from the target, so the second search
// keeps it too, and either a lock elsewhere or fail code 3 is accepted.
Outcome railed_band()
{
    Params map = typical();
    int band = nearest_bands(map)[0];
    Params params = collapsed_band(target_at(map, mid_count(map, band) + 1.0), band, 0.1);
    Oscillator oscillator(params);
    double reach = oscillator.frequency(band, params.vdd) / params.n_div * 320 / params.f_ref;

    Loop loop(params, LoopSetup{});
    AcquireWatch watch;
    watch.attach(loop);
    loop.run_until(pump_disabled_fail, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    std::string detail = format("band %.0f reaches count %.2f at vdd; ", band, reach);
    if (loop.locked_at() >= 0)
        return {loop.band() != band, detail + watch.acquisitions() + format("; locked at %.2f us", loop.locked_at() * 1e6)
                                         + format(" on band %.0f at %.3f V", loop.band(), loop.vctrl())};
    if (loop.failed_at() < 0)
        return {false, detail + watch.acquisitions() + "; no lock and no fail"};

    // The status read runs the loop on, so the watch also sees the last pump edge
    int status = read_register(loop, reg::status);
    detail += watch.acquisitions();
    bool railed = watch.end_vctrl.size() == 2;
    for (double vctrl : watch.end_vctrl)
        railed = railed && (vctrl > params.window_high || vctrl < params.window_low);
    return {fail_code(status) == 3 && railed,
            detail + format("; fail at %.2f us with code %.0f", loop.failed_at() * 1e6, fail_code(status))};
}

// After lock the tuning moves 3 % down in 5 us, further than the held band
// can follow. Without auto_relock a slip returns to ACQUIRE, where vctrl
// rails until the attempt's time-out searches again and finds a faster band.
Outcome railed_by_drift()
{
    Params start = typical();
    Params end = start;
    for (auto& band : end.tuning)
        for (auto& point : band)
            point.freq *= 0.97;

    Loop loop(start, LoopSetup{});
    loop.run_until(0.1e-6);
    loop.logic().write(reg::control, 0x01);     // start, no auto_relock
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() < 0)
        return {false, "no first lock"};
    int held = loop.band();

    double begin = loop.time();
    loop.oscillator().drift_toward(end, [begin](double at) { return std::clamp((at - begin) / 5e-6, 0.0, 1.0); });
    loop.run_until(begin + 10e-6, [&]() { return !loop.outputs().locked; });
    if (loop.outputs().locked)
        return {false, format("band %.0f still locked after the drift", held)};
    double lost = loop.time();

    AcquireWatch watch;
    watch.attach(loop);
    bool railed = false;
    auto chained = loop.on_ref;
    loop.on_ref = [&](long index, double at) {
        chained(index, at);
        railed = railed || loop.vctrl() < start.window_low || loop.vctrl() > start.window_high;
    };
    loop.run_until(lost + pump_disabled_fail, [&]() { return loop.outputs().locked || loop.outputs().fail; });
    std::string detail = format("band %.0f lost at %.2f us, ", held, lost * 1e6)
                       + std::string(railed ? "vctrl railed" : "vctrl never railed") + "; " + watch.acquisitions();
    if (!loop.outputs().locked)
        return {false, detail + (loop.outputs().fail ? "; fail raised" : "; no relock")};
    return {loop.band() != held && railed,
            detail + format("; relocked on band %.0f at %.3f V", loop.band(), loop.vctrl())
                   + format(", %.2f us after the loss", (loop.time() - lost) * 1e6)};
}

// Tuning carried on past both ends of the window to 0.1 V from the rails
// with the slope of each band's end segment, as the varactors go on tuning
// there, and the pump's table held flat as far, so that the loop could lock
// outside the window and only the rail flag tells that it has left it
Params tuning_beyond(const Params& map)
{
    Params params = map;
    const double reach = 0.1;
    for (auto& points : params.pump) {
        PumpPoint low = points.front(), high = points.back();
        low.vctrl = reach;
        high.vctrl = params.vdd - reach;
        points.insert(points.begin(), low);
        points.push_back(high);
    }
    for (auto& points : params.tuning) {
        if (points.size() < 2)
            continue;
        TuningPoint low = points[0], next = points[1];
        TuningPoint high = points.back(), before = points[points.size() - 2];
        double low_slope = (next.freq - low.freq) / (next.vtune - low.vtune);
        double high_slope = (high.freq - before.freq) / (high.vtune - before.vtune);
        points.insert(points.begin(), {reach, low.freq - low_slope * (low.vtune - reach)});
        points.push_back({params.vdd - reach, high.freq + high_slope * (params.vdd - reach - high.vtune)});
    }
    return params;
}

// The kept band's tuning is squeezed toward its mid-control frequency, which
// lies one half-count from the target (1.5 when the tuning goes on past the
// window, for a gain the loop can lock with), until it stops short of 4.0 GHz by
// the given amount at the window's end, and vctrl rails on that side. Where
// the tuning ends there, the phase slips; where it goes on past the window
// (beyond), the loop would lock outside it. Either way the rail flag must
// keep lock off, and both attempts time out. The bound is on the pump's
// time, twice the time-out, because the second search between the attempts
// runs without the pump.
Outcome railed_short(double short_hz, bool top, bool auto_relock, bool beyond = false)
{
    Params map = typical();
    int band = nearest_bands(map)[0];
    double offset = beyond ? 1.5 : 1.0;
    Params scaled = target_at(map, mid_count(map, band) + (top ? offset : -offset));
    Oscillator oscillator(scaled);
    double target_hz = scaled.n_div * scaled.f_ref;
    double middle = oscillator.frequency(band, scaled.mid_control());
    double end = top ? oscillator.high(band) : oscillator.low(band);
    double reach = top ? target_hz - short_hz : target_hz + short_hz;
    Params params = collapsed_band(scaled, band, (reach - middle) / (oscillator.frequency(band, end) - middle));
    double reached = Oscillator(params).frequency(band, end);
    if (beyond)
        params = tuning_beyond(params);

    Loop loop(params, LoopSetup{});
    loop.run_until(0.1e-6);
    if (!auto_relock)
        loop.logic().write(reg::control, 0x01);
    AcquireWatch watch;
    watch.attach(loop);
    bool ever_locked = false;
    long rail_edges = 0, clean = 0, longest = 0;
    auto chained = loop.on_ref;
    loop.on_ref = [&](long index, double at) {
        chained(index, at);
        ever_locked = ever_locked || loop.outputs().locked;
        rail_edges += loop.rail();
        clean = loop.outputs().en_cp && !loop.wide() ? clean + 1 : 0;
        longest = std::max(longest, clean);
    };
    loop.run_until(pump_disabled_fail, [&]() { return loop.failed_at() >= 0; });

    std::string detail = format("band %.0f reaches %.2f MHz ", band, std::abs(reached - target_hz) * 1e-6)
                       + (top ? "below" : "above") + " 4.0 GHz at the window's end"
                       + (beyond ? " and 4.0 GHz past it; " : "; ");
    if (loop.failed_at() < 0)
        return {false, detail + watch.acquisitions() + (ever_locked ? "; locked rose" : "") + "; no fail"};
    int status = read_register(loop, reg::status);
    detail += watch.acquisitions();

    double timeout = acquire_cycles * 2 * params.ref_period();
    double pumped = 0;
    bool railed = watch.end_vctrl.size() == 2;
    for (std::size_t k = 0; k < watch.pump_off.size(); ++k)
        pumped += watch.pump_off[k] - watch.pump_on[k];
    for (double vctrl : watch.end_vctrl)
        railed = railed && (top ? vctrl > params.window_high : vctrl < params.window_low);
    bool timed = pumped <= 2 * timeout + 3 * params.ref_period();
    return {fail_code(status) == 3 && !ever_locked && railed && timed,
            detail + format("; fail at %.2f us with code %.0f, ", loop.failed_at() * 1e6, fail_code(status))
                + format("%.2f us after the first pump enable, %.2f us of it with the pump on",
                         (loop.failed_at() - watch.pump_on.front()) * 1e6, pumped * 1e6)
                + format(", rail on %.0f reference edges, longest clean run %.0f reference cycles", rail_edges, longest)
                + (ever_locked ? ", locked rose" : ", locked never rose")};
}

// The bias stays in its zero-current state from the first start, so the
// first window sees no fbc and the handshake fails. A restart, or start
// dropped and raised, holds en_bias low long enough to kick it.
Outcome bias_starts_off(bool by_restart)
{
    Params params = typical();
    LoopSetup setup;
    setup.bias_starts_off = true;
    Loop loop(params, setup);
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() >= 0)
        return {false, "locked with the bias off"};
    if (loop.failed_at() < 0)
        return {false, "fail never rose with the bias off"};
    int first = fail_code(read_register(loop, reg::status));

    double bias_fell = -1, bias_rose = -1;
    bool was_on = loop.outputs().en_bias;
    loop.on_ref = [&](long, double at) {
        bool on = loop.outputs().en_bias;
        if (!on && was_on)
            bias_fell = at;
        if (on && !was_on)
            bias_rose = at;
        was_on = on;
    };
    double kicked = loop.time();
    if (by_restart) {
        loop.logic().write(reg::control, 0x0B);
    } else {
        loop.logic().write(reg::control, 0x02);
        loop.logic().write(reg::control, 0x03);
    }
    loop.run_until(kicked + 2e-6, [&]() { return !loop.outputs().fail; });
    loop.run_until(kicked + run_limit, [&]() { return loop.outputs().locked || loop.outputs().fail; });

    double low = bias_rose > bias_fell && bias_fell >= 0 ? bias_rose - bias_fell : 0;
    std::string detail = format("fail code %.0f at %.2f us, en_bias low for %.0f clk cycles", first,
                                loop.failed_at() * 1e6, low / (2 * params.ref_period()));
    if (!loop.outputs().locked)
        return {false, detail + (loop.bias_on() ? ", bias on but no lock" : ", bias still off")};
    return {first == 2 && loop.bias_on() && low >= discharge_cycles * 2 * params.ref_period() - 1e-9,
            detail + format(", locked %.2f us after the restart", (loop.time() - kicked) * 1e6)};
}

// ----------------------------------------------------------------------------
// Held band over temperature
// ----------------------------------------------------------------------------
// Thermal drift takes milliseconds, and the loop settles in about a
// microsecond, so a ramp of tens of microseconds is already quasi-static. The
// tracking error grows with the rate while the end state does not move, so the
// faster of the two ramps is the harder one.
const double hold_settle = 2e-6;
const double hold_after  = 10e-6;

struct HoldWatch {
    int    losses   = 0;
    double lost_at  = -1;     // first loss
    double relocked = -1;     // latest relock
    double low      = 1e9;    // locked vctrl since the latest lock
    double high     = -1e9;
};

Outcome held_band(const std::string& searched, const std::string& held, double ramp)
{
    Params start = tuning_table(searched);
    Params end = tuning_table(held);
    Loop loop(start, LoopSetup{});
    PhaseMonitor monitor(loop);
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() < 0)
        return {false, "no lock on the " + searched + " table"};
    int band = loop.band();
    double locked_vctrl = loop.vctrl();

    // Tuning ramp and lock watch
    double begin = loop.time() + hold_settle;
    loop.oscillator().drift_toward(end, [begin, ramp](double at) {
        return std::clamp((at - begin) / ramp, 0.0, 1.0);
    });
    HoldWatch watch;
    bool was_locked = true;
    loop.on_ref = [&](long, double at) {
        bool locked = loop.outputs().locked;
        if (was_locked && !locked) {
            ++watch.losses;
            if (watch.lost_at < 0)
                watch.lost_at = at;
        }
        if (!was_locked && locked) {
            watch.relocked = at;
            watch.low = 1e9;
            watch.high = -1e9;
        }
        was_locked = locked;
        if (locked) {
            watch.low = std::min(watch.low, loop.vctrl());
            watch.high = std::max(watch.high, loop.vctrl());
        }
    };

    // A loss must be followed by a relock that lasts hold_after
    double finish = begin + ramp + hold_after;
    loop.run_until(finish);
    if (!loop.outputs().locked)
        loop.run_until(loop.time() + run_limit, [&]() { return loop.outputs().locked || loop.failed_at() >= 0; });
    if (loop.outputs().locked && watch.relocked >= 0)
        loop.run_until(std::max(finish, watch.relocked + hold_after));
    bool lasting = loop.outputs().locked && (watch.losses == 0 || loop.time() - watch.relocked >= hold_after - 1e-9);

    long last = monitor.last_complete(loop.time());
    long first = watch.losses ? last - lock_clean_cycles + 1 : monitor.last_complete(begin);
    double worst = monitor.worst(first, last);
    bool inside = watch.low >= start.window_low - 1e-6 && watch.high <= start.window_high + 1e-6;
    std::string detail = format("band %.0f locked at %.3f V", band, locked_vctrl)
                       + format(", band %.0f at %.3f V at the end", loop.band(), loop.vctrl())
                       + format(", vctrl %.3f to %.3f V in the last lock", watch.low, watch.high)
                       + format(", worst error %.1f ps", worst * 1e12);
    if (watch.losses == 0)
        detail += ", lock held";
    else
        detail += format(", lost at %.2f us into the ramp, %.0f losses, ", (watch.lost_at - begin) * 1e6, watch.losses)
                + (lasting ? format("last relock %.2f us after the first loss", (watch.relocked - watch.lost_at) * 1e6)
                           : std::string(loop.failed_at() >= 0 ? "fail raised" : "no lasting relock"));
    return {lasting && inside && worst <= lock_error_limit, detail};
}

// The 125 C table lowered until the held band's top stops 2 MHz short of
// 4.0 GHz, a swing larger than the measured one, so the band cannot hold
// inside the window. Where the tuning goes on past the window (beyond), the
// loop follows out of it with a clean phase and only the rail flag can end
// the lock. Lock must be lost once vctrl leaves the window, and the loop must relock
// on another band for hold_after or raise fail. locked may stay high only
// for the rail's own latency after vctrl leaves the window: one reference
// edge of comparator, two clk cycles of synchroniser, four flagged samples
// and the registered output, which hold_latency bounds.
const long hold_latency = 24;   // reference edges

Outcome held_band_unreachable(bool auto_relock, double ramp, bool beyond = false)
{
    Params start = beyond ? tuning_beyond(tuning_table("cold")) : tuning_table("cold");
    Params end = tuning_table("hot");
    Loop loop(start, LoopSetup{});
    loop.run_until(0.1e-6);
    if (!auto_relock)
        loop.logic().write(reg::control, 0x01);
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() < 0)
        return {false, "no lock on the cold table"};
    int band = loop.band();

    Oscillator hot(end);
    double target_hz = end.n_div * end.f_ref;
    double lowered = (target_hz - 2e6) / hot.frequency(band, hot.high(band));
    for (auto& table : end.tuning)
        for (auto& point : table)
            point.freq *= lowered;
    if (beyond)
        end = tuning_beyond(end);

    double begin = loop.time() + hold_settle;
    loop.oscillator().drift_toward(end, [begin, ramp](double at) {
        return std::clamp((at - begin) / ramp, 0.0, 1.0);
    });
    AcquireWatch watch;
    watch.attach(loop);
    HoldWatch hold;
    bool was_locked = true;
    long outside = 0, longest = 0;
    auto chained = loop.on_ref;
    loop.on_ref = [&](long index, double at) {
        chained(index, at);
        bool locked = loop.outputs().locked;
        bool out = loop.vctrl() < start.window_low || loop.vctrl() > start.window_high;
        outside = locked && out ? outside + 1 : 0;
        longest = std::max(longest, outside);
        if (was_locked && !locked) {
            ++hold.losses;
            if (hold.lost_at < 0)
                hold.lost_at = at;
        }
        if (!was_locked && locked)
            hold.relocked = at;
        was_locked = locked;
    };

    double finish = begin + ramp + pump_disabled_fail;
    loop.run_until(finish, [&]() {
        return loop.failed_at() >= 0
            || (loop.outputs().locked && hold.relocked >= 0 && loop.time() - hold.relocked >= hold_after);
    });
    std::string detail = format("band %.0f held, hot table lowered by %.2f %%", band, (1 - lowered) * 100)
                       + format(", longest lock outside the window %.0f reference edges", longest);
    if (hold.losses == 0)
        return {false, detail + ", lock never lost"};
    detail += format(", lost %.2f us into the ramp; ", (hold.lost_at - begin) * 1e6) + watch.acquisitions();
    bool quick = longest <= hold_latency;
    if (loop.failed_at() >= 0) {
        int status = read_register(loop, reg::status);
        return {quick && fail_code(status) == 3,
                detail + format("; fail at %.2f us with code %.0f", loop.failed_at() * 1e6, fail_code(status))};
    }
    bool relocked = loop.outputs().locked && hold.relocked >= 0 && loop.time() - hold.relocked >= hold_after - 1e-9;
    if (!relocked)
        return {false, detail + "; no lasting relock and no fail"};
    return {quick && loop.band() != band,
            detail + format("; relocked on band %.0f at %.3f V", loop.band(), loop.vctrl())
                + format(", %.2f us after the loss", (hold.relocked - hold.lost_at) * 1e6)};
}

// ----------------------------------------------------------------------------
// Modes, standby and wake
// ----------------------------------------------------------------------------
const double standby_time = 10e-6;

std::string relock_detail(const Relock& run)
{
    std::string detail = format("cold start locked at %.2f us on band %.0f", run.first.lock_time * 1e6, run.kept_band);
    if (!run.slept)
        return detail + ", standby left the oscillator or dividers on";
    detail += run.searched ? ", the wake searched" : ", the wake kept its band";
    if (!run.locked)
        return detail + (run.failed ? ", fail rose" : ", no relock");
    return detail + format(", relocked on band %.0f %.2f us after the wake", run.band, run.relock_time * 1e6)
         + format(", worst error %.1f ps", run.worst * 1e12);
}

// Wake on the map it slept on: the kept band's one count lies inside the
// margin, so there is no search and the relock takes well under half a cold
// start. The loop locks during the count, but locked must wait for its verdict,
// which comes after PRESET, SETTLE and the 2.56 us window, 3.0 us in every mode.
const double wake_verdict = 3.0e-6;

Outcome wake_same(RefMode mode)
{
    Relock run = run_relock(in_case_mode(typical(), mode), standby_time, run_limit);
    if (!run.first.locked)
        return {false, "no first lock"};
    bool passed = run.slept && run.locked && !run.searched && run.band == run.kept_band
               && run.worst <= lock_error_limit && run.relock_time < 0.5 * run.first.lock_time
               && run.relock_time > wake_verdict;
    return {passed, relock_detail(run)};
}

// Asleep on another temperature's tuning, the wake either keeps its band and
// relocks or searches and locks
Outcome wake_moved(const std::string& searched, const std::string& asleep, double scale = 1.0)
{
    Params start = tuning_table(searched);
    Params end = tuning_table(asleep);
    for (auto& table : end.tuning)
        for (auto& point : table)
            point.freq *= scale;
    Relock run = run_relock(start, standby_time, run_limit, &end);
    if (!run.first.locked)
        return {false, "no first lock on the " + searched + " table"};
    bool relocked = run.slept && run.locked && run.worst <= lock_error_limit
                 && (run.searched || run.band == run.kept_band);
    if (scale != 1.0)
        relocked = relocked && run.searched && run.band != run.kept_band;
    return {relocked, relock_detail(run)};
}

// The kept band reaches 4.0 GHz only 2 MHz past the window's edge on the
// tuning it wakes on, carried on past the window. The loop is closed during
// the wake's count and pulls the count toward the target, so only the rail
// flag at the count's end tells the band is wrong. The wake must search at
// once, well within the acquisition time-out of 32.8 us.
Outcome wake_beyond(bool top)
{
    Params start = tuning_beyond(typical());
    Params end = typical();
    Relock probe = run_relock(start, standby_time, run_limit);
    if (!probe.first.locked)
        return {false, "no first lock"};
    int band = probe.kept_band;
    Oscillator oscillator(end);
    double target_hz = end.n_div * end.f_ref;
    double edge = top ? oscillator.high(band) : oscillator.low(band);
    double scale = (top ? target_hz - 2e6 : target_hz + 2e6) / oscillator.frequency(band, edge);
    for (auto& table : end.tuning)
        for (auto& point : table)
            point.freq *= scale;
    end = tuning_beyond(end);

    Relock run = run_relock(start, standby_time, 2 * run_limit, &end);
    std::string detail = format("tuning scaled by %.4f, ", scale) + relock_detail(run);
    return {run.slept && run.locked && run.searched && run.band != run.kept_band && run.relock_time < 25e-6,
            detail};
}

// Standby written while the first count window is open waits for its end,
// and the wake searches again without a handshake fail
Outcome standby_in_search()
{
    Params params = typical();
    Loop loop(params, LoopSetup{});
    loop.run_until(4.0e-6);
    int state = read_register(loop, reg::state);
    double written = loop.time();
    loop.logic().write(reg::mode, 4);
    loop.run_until(written + 4e-6, [&]() { return !loop.outputs().en_vco; });
    LogicOutputs asleep = loop.outputs();
    bool slept = !asleep.en_vco && !asleep.en_div && asleep.en_bias && !asleep.preset;
    double slept_at = loop.time();
    int count = read_register(loop, reg::count_low) + 256 * (read_register(loop, reg::count_high) & 1);
    loop.run_until(slept_at + standby_time);
    loop.logic().write(reg::mode, 0);
    double woke = loop.time();
    loop.run_until(woke + run_limit, [&]() { return loop.outputs().locked || loop.outputs().fail; });

    std::string detail = format("standby written in state %.0f at %.2f us, ", state, written * 1e6)
                       + format("oscillator off %.2f us later, count %.0f", (slept_at - written) * 1e6, count);
    if (!slept)
        return {false, detail + ", standby left the oscillator or dividers on"};
    if (!loop.outputs().locked)
        return {false, detail + (loop.outputs().fail ? ", fail rose after the wake" : ", no lock after the wake")};
    return {state == 4 && count > 0, detail + format(", locked %.2f us after the wake on band %.0f",
                                                     (loop.time() - woke) * 1e6, loop.band())};
}

// Software writes the mode while the loop is locked and switches the
// reference once the sequencer is back in BIAS. The mode pins may move only
// while the oscillator is off, and the loop must lock in the new mode.
Outcome mode_change_locked(RefMode to)
{
    Loop loop(in_case_mode(typical(), RefMode::mhz125), LoopSetup{});
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    if (loop.locked_at() < 0)
        return {false, "no first lock"};
    int first_band = loop.band();

    ModeSettings settings = mode_settings(to);
    LogicOutputs last = loop.outputs();
    bool moved_running = false, bias_dropped = false, switched = false;
    loop.on_ref = [&](long, double) {
        LogicOutputs now = loop.outputs();
        if ((now.m100 != last.m100 || now.m250 != last.m250) && (now.en_vco || last.en_vco))
            moved_running = true;
        bias_dropped = bias_dropped || !now.en_bias;
        if (!switched && (now.m100 || now.m250)) {
            loop.set_reference(settings.f_ref);
            switched = true;
        }
        last = now;
    };
    double written = loop.time();
    loop.logic().write(reg::mode, settings.code);
    loop.run_until(written + 2e-6, [&]() { return !loop.outputs().locked; });
    loop.run_until(written + run_limit, [&]() { return loop.outputs().locked || loop.outputs().fail; });

    LogicOutputs out = loop.outputs();
    bool pins = out.m100 == (to == RefMode::mhz100) && out.m250 == (to == RefMode::mhz250);
    std::string detail = format("band %.0f locked in the 125 MHz mode, ", first_band)
                       + (bias_dropped ? "through OFF, " : "never through OFF, ")
                       + (moved_running ? "mode pins moved with the oscillator on, " : "pins moved with it off, ")
                       + format("N %.0f", loop.divider());
    if (!out.locked)
        return {false, detail + (out.fail ? ", fail rose" : ", no lock")};
    return {bias_dropped && !moved_running && pins && loop.divider() == settings.n_div,
            detail + format(", locked on band %.0f %.2f us after the write", loop.band(), (loop.time() - written) * 1e6)};
}

Outcome mode_register()
{
    Logic logic;
    logic.reset_cycles(4);
    std::vector<std::string> wrong;
    auto expect = [&](int wrote, int expected) {
        logic.write_now(reg::mode, wrote);
        int value = logic.read_now(reg::mode);
        if (value != expected)
            wrong.push_back(format("wrote 0x%02.0f read 0x%02.0f, expected 0x%02.0f", wrote, value, expected));
    };
    int reset = logic.read_now(reg::mode);
    if (reset != 0)
        wrong.push_back(format("reset value 0x%02.0f", reset));
    expect(0x01, 0x01);
    expect(0x03, 0x01);
    expect(0x02, 0x02);
    expect(0x07, 0x06);
    expect(0xF8, 0x00);
    std::string detail = "6 accesses";
    for (const auto& item : wrong)
        detail += "; " + item;
    return {wrong.empty(), detail};
}

Outcome registers()
{
    Logic logic;
    logic.reset_cycles(4);
    logic.write_now(reg::control, 0x02);   // sequencer held, so nothing moves on its own
    std::vector<std::string> wrong;

    struct Writable {
        int address;
        int mask;
        std::vector<int> patterns;
    };
    std::vector<Writable> writable = {
        {reg::control, 0x07, {0x06, 0x04, 0x02, 0x00}},
        {reg::manual, 0xFF, {0x5A, 0xA5}},
        {reg::search_window, 0xFF, {0x5A, 0xA5}},
        {reg::lock_window, 0xFF, {0x5A, 0xA5}},
        {reg::acquire_window, 0xFF, {0x5A, 0xA5}},
        {reg::target_low, 0xFF, {0x5A, 0xA5}},
        {reg::target_high, 0x01, {0x00, 0x01}},
    };
    for (int k = 0; k < 8; ++k)
        writable.push_back({reg::trim_table + k, 0xFF, {0x5A, 0xA5}});
    for (int band = 0; band < 16; ++band)
        writable.push_back({reg::typical_count + band, 0xFF, {0x5A, 0xA5}});

    int count = 0;
    for (const auto& item : writable)
        for (int pattern : item.patterns) {
            logic.write_now(item.address, pattern);
            int value = logic.read_now(item.address);
            ++count;
            if ((value & item.mask) != (pattern & item.mask))
                wrong.push_back(format("0x%02.0f wrote 0x%02.0f read 0x%02.0f", item.address, pattern, value));
        }

    // restart reads back as zero
    logic.write_now(reg::control, 0x0A);
    if (logic.read_now(reg::control) & 0x08)
        wrong.push_back("restart did not clear itself");
    logic.write_now(reg::control, 0x02);

    for (int address : {reg::status, reg::state, reg::codes, reg::count_low, reg::count_high}) {
        int before = logic.read_now(address);
        logic.write_now(address, before ^ 0xFF);
        int after = logic.read_now(address);
        ++count;
        if (after != before)
            wrong.push_back(format("read-only 0x%02.0f changed from 0x%02.0f to 0x%02.0f", address, before, after));
    }

    std::string detail = std::to_string(count) + " accesses";
    for (const auto& item : wrong)
        detail += "; " + item;
    return {wrong.empty(), detail};
}

}  // namespace

int main()
{
    std::vector<Case> cases = {
        {"unreachable 100 MHz reference raises fail code 1", unreachable_reference},
        {"lock on the typical band map", [] { return lock_at("typical"); }},
        {"lock on the slow band map", [] { return lock_at("slow"); }},
        {"lock on the fast band map", [] { return lock_at("fast"); }},
        {"cold start over 8 divider phases on the typical band map locks within 20 us", [] { return coldstart_phases("typical"); }},
        {"cold start over 8 divider phases on the slow band map locks within 20 us", [] { return coldstart_phases("slow"); }},
        {"cold start over 8 divider phases on the fast band map locks within 20 us", [] { return coldstart_phases("fast"); }},
        {"target 0.2 of a step below band 7 keeps band 7", [] { return step_fraction(typical(), 7, 0.2); }},
        {"target 0.8 of a step below band 7 keeps band 8", [] { return step_fraction(typical(), 7, 0.8); }},
        {"target 0.2 of a step below band 8 keeps band 8", [] { return step_fraction(typical(), 8, 0.2); }},
        {"target 0.8 of a step below band 8 keeps band 9", [] { return step_fraction(typical(), 8, 0.8); }},
        {"target 0.2 of a count above the band 7 to 8 midpoint", [] { return midpoint_offset(typical(), 7, -0.2); }},
        {"target 0.2 of a count below the band 7 to 8 midpoint", [] { return midpoint_offset(typical(), 7, 0.2); }},
        {"target 0.8 of a count above the band 7 to 8 midpoint", [] { return midpoint_offset(typical(), 7, -0.8); }},
        {"target 0.8 of a count below the band 7 to 8 midpoint", [] { return midpoint_offset(typical(), 7, 0.8); }},
        {"band-edge targets on the slow band map", [] { return corner_edges("slow"); }},
        {"band-edge targets on the fast band map", [] { return corner_edges("fast"); }},
        {"trim entry of the typical band on the slow band map", [] { return trim_entry("slow"); }},
        {"trim entry of the typical band on the fast band map", [] { return trim_entry("fast"); }},
        {"pump disabled never locks and raises fail code 3 within 100 us", pump_disabled},
        {"saturated fast oscillator never locks", saturated_fast},
        {"loss of lock relocks with auto_relock", relock},
        {"fbc stopped from reset raises fail code 2", [] { return fbc_stopped(0); }},
        {"fbc stopped mid-window raises fail code 2", [] { return fbc_stopped(2e-6); }},
        {"odd and even half-count totals over the fbc phase", odd_counts},
        {"APB registers read back, read-only ones ignore writes", registers},
        {"band whose gain collapses to a tenth rails and raises fail code 3", railed_band},
        {"band railed by drift without auto_relock relocks in another band after the time-out", railed_by_drift},
        {"vctrl railed high 2 MHz short, auto_relock: fail code 3, never locked", [] { return railed_short(2e6, true, true); }},
        {"vctrl railed high 2 MHz short, no auto_relock: fail code 3, never locked", [] { return railed_short(2e6, true, false); }},
        {"vctrl railed high 4.7 MHz short, auto_relock: fail code 3, never locked", [] { return railed_short(4.7e6, true, true); }},
        {"vctrl railed high 4.7 MHz short, no auto_relock: fail code 3, never locked", [] { return railed_short(4.7e6, true, false); }},
        {"vctrl railed low 2 MHz short, auto_relock: fail code 3, never locked", [] { return railed_short(2e6, false, true); }},
        {"vctrl railed low 2 MHz short, no auto_relock: fail code 3, never locked", [] { return railed_short(2e6, false, false); }},
        {"vctrl railed low 4.7 MHz short, auto_relock: fail code 3, never locked", [] { return railed_short(4.7e6, false, true); }},
        {"vctrl railed low 4.7 MHz short, no auto_relock: fail code 3, never locked", [] { return railed_short(4.7e6, false, false); }},
        {"band reaching 4.0 GHz 2 MHz past the window's top, auto_relock: rail keeps lock off, fail code 3",
         [] { return railed_short(2e6, true, true, true); }},
        {"band reaching 4.0 GHz 2 MHz past the window's top, no auto_relock: rail keeps lock off, fail code 3",
         [] { return railed_short(2e6, true, false, true); }},
        {"band reaching 4.0 GHz 4.7 MHz past the window's bottom, auto_relock: rail keeps lock off, fail code 3",
         [] { return railed_short(4.7e6, false, true, true); }},
        {"band reaching 4.0 GHz 4.7 MHz past the window's bottom, no auto_relock: rail keeps lock off, fail code 3",
         [] { return railed_short(4.7e6, false, false, true); }},
        {"bias that starts off is kicked by a restart and locks", [] { return bias_starts_off(true); }},
        {"bias that starts off is kicked by start dropped and raised and locks", [] { return bias_starts_off(false); }},
        {"band searched at -40 C held or relocked as the tuning moves to 125 C in 20 us", [] { return held_band("cold", "hot", 20e-6); }},
        {"band searched at -40 C held or relocked as the tuning moves to 125 C in 80 us", [] { return held_band("cold", "hot", 80e-6); }},
        {"band searched at 125 C held or relocked as the tuning moves to -40 C in 20 us", [] { return held_band("hot", "cold", 20e-6); }},
        {"band searched at 125 C held or relocked as the tuning moves to -40 C in 80 us", [] { return held_band("hot", "cold", 80e-6); }},
        {"band searched at -40 C that cannot reach 4.0 GHz on a lowered 125 C table, auto_relock: relock or fail",
         [] { return held_band_unreachable(true, 20e-6); }},
        {"band searched at -40 C that cannot reach 4.0 GHz on a lowered 125 C table, no auto_relock: relock or fail",
         [] { return held_band_unreachable(false, 20e-6); }},
        {"band searched at -40 C that reaches 4.0 GHz on a lowered 125 C table only past the window, auto_relock: rail ends the lock",
         [] { return held_band_unreachable(true, 80e-6, true); }},
        {"band searched at -40 C that reaches 4.0 GHz on a lowered 125 C table only past the window, no auto_relock: rail ends the lock",
         [] { return held_band_unreachable(false, 80e-6, true); }},
        {"lock on the typical band map in the 100 MHz mode", [] { return lock_at("typical", RefMode::mhz100); }},
        {"lock on the slow band map in the 100 MHz mode", [] { return lock_at("slow", RefMode::mhz100); }},
        {"lock on the fast band map in the 100 MHz mode", [] { return lock_at("fast", RefMode::mhz100); }},
        {"lock on the typical band map in the 250 MHz mode", [] { return lock_at("typical", RefMode::mhz250); }},
        {"lock on the slow band map in the 250 MHz mode", [] { return lock_at("slow", RefMode::mhz250); }},
        {"lock on the fast band map in the 250 MHz mode", [] { return lock_at("fast", RefMode::mhz250); }},
        {"100 MHz mode cold start over 8 divider phases on the typical band map locks within 20 us",
         [] { return coldstart_phases("typical", RefMode::mhz100); }},
        {"100 MHz mode cold start over 8 divider phases on the slow band map locks within 20 us",
         [] { return coldstart_phases("slow", RefMode::mhz100); }},
        {"100 MHz mode cold start over 8 divider phases on the fast band map locks within 20 us",
         [] { return coldstart_phases("fast", RefMode::mhz100); }},
        {"250 MHz mode cold start over 8 divider phases on the typical band map locks within 20 us",
         [] { return coldstart_phases("typical", RefMode::mhz250); }},
        {"250 MHz mode cold start over 8 divider phases on the slow band map locks within 20 us",
         [] { return coldstart_phases("slow", RefMode::mhz250); }},
        {"250 MHz mode cold start over 8 divider phases on the fast band map locks within 20 us",
         [] { return coldstart_phases("fast", RefMode::mhz250); }},
        {"MODE register reads back, mode 3 refused", mode_register},
        {"standby and wake on the same band map, 125 MHz mode: band kept, no search",
         [] { return wake_same(RefMode::mhz125); }},
        {"standby and wake on the same band map, 100 MHz mode: band kept, no search",
         [] { return wake_same(RefMode::mhz100); }},
        {"standby and wake on the same band map, 250 MHz mode: band kept, no search",
         [] { return wake_same(RefMode::mhz250); }},
        {"searched at -40 C, wakes on the 125 C tuning: relocks or searches", [] { return wake_moved("cold", "hot"); }},
        {"searched at 125 C, wakes on the -40 C tuning: relocks or searches", [] { return wake_moved("hot", "cold"); }},
        {"searched at -40 C, wakes on the 125 C tuning lowered by 3 %: searches and locks on another band",
         [] { return wake_moved("cold", "hot", 0.97); }},
        {"wake on a tuning where the kept band reaches 4.0 GHz 2 MHz past the window's top: searches at once",
         [] { return wake_beyond(true); }},
        {"wake on a tuning where the kept band reaches 4.0 GHz 2 MHz past the window's bottom: searches at once",
         [] { return wake_beyond(false); }},
        {"standby written in a count window waits for its end; the wake searches and locks", standby_in_search},
        {"mode change from 125 to 100 MHz while locked goes through OFF and locks in the new mode",
         [] { return mode_change_locked(RefMode::mhz100); }},
        {"mode change from 125 to 250 MHz while locked goes through OFF and locks in the new mode",
         [] { return mode_change_locked(RefMode::mhz250); }},
    };

    int failures = 0;
    for (const auto& item : cases) {
        Outcome outcome{false, ""};
        try {
            outcome = item.run();
        } catch (const std::exception& error) {
            outcome = {false, error.what()};
        }
        failures += !outcome.passed;
        std::printf("%s  %s: %s\n", outcome.passed ? "pass" : "MISS", item.name.c_str(), outcome.detail.c_str());
    }
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    return 0;
}
