// ============================================================================
// logic_cases.cpp  self-checking cases of the logic around the loop
// ============================================================================
#include "analysis.hpp"
#include "loop.hpp"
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

Outcome lock_at(const std::string& name)
{
    Params params = corner(name);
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

Outcome pump_disabled()
{
    Loop loop(corner("typical"), LoopSetup{});
    loop.pump_disabled = true;
    loop.run_until(run_limit, [&]() { return loop.locked_at() >= 0; });
    if (loop.locked_at() >= 0)
        return {false, format("locked at %.2f us with the pump off", loop.locked_at() * 1e6)};
    return {true, "no lock in 40 us"};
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

    loop.run_until(lost + run_limit, [&]() { return loop.outputs().locked || loop.outputs().fail; });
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
        {"pump disabled never locks", pump_disabled},
        {"saturated fast oscillator never locks", saturated_fast},
        {"loss of lock relocks with auto_relock", relock},
        {"fbc stopped from reset raises fail code 2", [] { return fbc_stopped(0); }},
        {"fbc stopped mid-window raises fail code 2", [] { return fbc_stopped(2e-6); }},
        {"odd and even half-count totals over the fbc phase", odd_counts},
        {"APB registers read back, read-only ones ignore writes", registers},
        {"band searched at -40 C held or relocked as the tuning moves to 125 C in 20 us", [] { return held_band("cold", "hot", 20e-6); }},
        {"band searched at -40 C held or relocked as the tuning moves to 125 C in 80 us", [] { return held_band("cold", "hot", 80e-6); }},
        {"band searched at 125 C held or relocked as the tuning moves to -40 C in 20 us", [] { return held_band("hot", "cold", 20e-6); }},
        {"band searched at 125 C held or relocked as the tuning moves to -40 C in 80 us", [] { return held_band("hot", "cold", 80e-6); }},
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
