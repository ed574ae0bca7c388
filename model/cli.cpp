// ============================================================================
// cli.cpp  loopsim commands
// ============================================================================
#include "cli.hpp"

#include "analysis.hpp"
#include "logic.hpp"
#include "modes.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "trace.hpp"
#include "vtune_load.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iomanip>
#include <limits>

namespace loopsim {

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------
std::string Options::text(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        throw UsageError("missing --" + name);
    return found->second;
}

double Options::number(const std::string& name) const
{
    std::string value = text(name);
    size_t used = 0;
    double result = 0;
    try {
        result = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size() || !std::isfinite(result))
        throw UsageError("--" + name + " takes a number, not '" + value + "'");
    return result;
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Options::integer(const std::string& name) const
{
    double value = number(name);
    if (value != std::floor(value) || std::abs(value) > 1e9)
        throw UsageError("--" + name + " takes an integer, not '" + text(name) + "'");
    return static_cast<int>(value);
}

Options parse_options(const std::vector<std::string>& words, const std::vector<std::string>& allowed)
{
    Options options;
    for (size_t i = 0; i < words.size(); i += 2) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0)
            throw UsageError("expected an option, found '" + word + "'");
        std::string name = word.substr(2);
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end())
            throw UsageError("unknown option " + word);
        if (i + 1 >= words.size())
            throw UsageError(word + " needs a value");
        if (options.has(name))
            throw UsageError(word + " given twice");
        options.values[name] = words[i + 1];
    }
    return options;
}

namespace {

// The parameter file with the mode of --mode, 125 MHz when not given
Params read_mode_params(const Options& options)
{
    Params params = read_params(options.text("params"));
    if (!options.has("mode"))
        return params;
    RefMode mode;
    try {
        mode = parse_mode(options.text("mode"));
    } catch (const std::invalid_argument& error) {
        throw UsageError(std::string("--mode: ") + error.what());
    }
    return in_mode(params, mode);
}

void figure(std::ostream& out, const std::string& name, double value, int digits)
{
    out << name << " = " << std::fixed << std::setprecision(digits) << value << "\n";
    out << std::defaultfloat;
}

// ----------------------------------------------------------------------------
// analyse
// ----------------------------------------------------------------------------
int analyse_command(const Options& options, std::ostream& out)
{
    Params params = read_mode_params(options);
    Logic logic;
    LogicTables tables = read_tables(logic);
    Analysis analysis = analyse(params, tables);
    if (analysis.points.empty())
        throw std::runtime_error("no point was judged");

    const double huge = std::numeric_limits<double>::infinity();
    double bw_min = huge, bw_max = -huge, pm_min = huge, closed_min = huge, closed_max = -huge;
    for (const auto& point : analysis.points) {
        bw_min = std::min(bw_min, point.figures.unity_hz);
        bw_max = std::max(bw_max, point.figures.unity_hz);
        pm_min = std::min(pm_min, point.figures.margin_deg);
        closed_min = std::min(closed_min, point.figures.closed_3db_hz);
        closed_max = std::max(closed_max, point.figures.closed_3db_hz);
    }

    if (options.has("report")) {
        std::ofstream report(options.text("report"));
        if (!report)
            throw std::runtime_error("cannot write " + options.text("report"));
        report << "# loopsim analyse, corner " << params.corner << ", detector delay "
               << analysis.delay * 1e9 << " ns, search window " << tables.search_window << " clk\n";
        for (const auto& set : admittance_sets(params)) {
            VtuneLoad load = fit_vtune_load(set);
            report << "# vtune load at " << load.vtune << " V: C_a " << load.ca * 1e12 << " pF, R_b "
                   << load.rb * 1e-3 << " kohm, C_b " << load.cb * 1e12 << " pF, rms misfit "
                   << load.rms_error * 100 << " %\n";
        }
        for (const auto& point : analysis.points)
            report << describe(point) << "\n";
        if (!report)
            throw std::runtime_error("cannot write " + options.text("report"));
    }

    figure(out, "bw_min_mhz", bw_min * 1e-6, 3);
    figure(out, "bw_max_mhz", bw_max * 1e-6, 3);
    figure(out, "pm_min_deg", pm_min, 2);
    figure(out, "bw3db_min_mhz", closed_min * 1e-6, 3);
    figure(out, "bw3db_max_mhz", closed_max * 1e-6, 3);
    return 0;
}

// ----------------------------------------------------------------------------
// coldstart
// ----------------------------------------------------------------------------
// A run that failed, did not lock or locked with a phase error above the
// limit gives no figure
void judge_coldstart(const ColdStart& run, double max_us, const std::string& where)
{
    if (run.failed)
        throw std::runtime_error(where + "fail rose at band " + std::to_string(run.band) + ", no lock");
    if (!run.locked)
        throw std::runtime_error(where + "no lock within " + std::to_string(max_us) + " us");
    if (!(run.worst <= lock_error_limit))
        throw std::runtime_error(where + "locked rose at " + std::to_string(run.lock_time * 1e6)
                                 + " us but the phase error reached "
                                 + std::to_string(run.worst * 1e12) + " ps in the "
                                 + std::to_string(lock_clean_cycles) + " cycles before");
}

// With --phases the divider starts at that many equal steps of its period,
// phase 0 being the plain cold start, which gives the trace, band, trim and
// vctrl_v; lock_time_us is then the latest lock of all phases.
int coldstart_command(const Options& options, std::ostream& out)
{
    Params params = read_mode_params(options);
    double max_us = options.number("max-us", 40);
    if (!(max_us > 0))
        throw UsageError("--max-us must be positive");
    int phases = options.has("phases") ? options.integer("phases") : 1;
    if (options.has("phases") && phases < 2)
        throw UsageError("--phases must be at least 2");

    std::ofstream trace;
    if (options.has("trace")) {
        trace.open(options.text("trace"));
        if (!trace)
            throw std::runtime_error("cannot write " + options.text("trace"));
    }
    std::vector<ColdStart> runs = {run_coldstart(params, max_us * 1e-6, options.has("trace") ? &trace : nullptr)};
    for (int k = 1; k < phases; ++k)
        runs.push_back(run_coldstart(params, max_us * 1e-6, nullptr, static_cast<double>(params.n_div) * k / phases));

    size_t worst = 0;
    for (size_t k = 0; k < runs.size(); ++k) {
        judge_coldstart(runs[k], max_us, phases > 1 ? "phase " + std::to_string(k) + ": " : "");
        if (runs[k].lock_time > runs[worst].lock_time)
            worst = k;
    }

    figure(out, "lock_time_us", runs[worst].lock_time * 1e6, 3);
    out << "band = " << runs[0].band << "\n";
    out << "trim = " << runs[0].trim << "\n";
    figure(out, "vctrl_v", runs[0].vctrl, 4);
    if (phases > 1) {
        out << "worst_phase = " << worst << "\n";
        for (size_t k = 0; k < runs.size(); ++k) {
            std::string suffix = "_phase_" + std::to_string(k);
            figure(out, "lock_time_us" + suffix, runs[k].lock_time * 1e6, 3);
            out << "band" << suffix << " = " << runs[k].band << "\n";
            figure(out, "start_error_ps" + suffix, runs[k].start_error * 1e12, 1);
        }
    }
    return 0;
}

// ----------------------------------------------------------------------------
// relock
// ----------------------------------------------------------------------------
// relock_time_us runs from the wake to locked; searched is 1 when the kept
// band's count missed and the wake searched again
int relock_command(const Options& options, std::ostream& out)
{
    Params params = read_mode_params(options);
    double max_us = options.number("max-us", 40);
    double standby_us = options.number("standby-us");
    if (!(max_us > 0) || !(standby_us > 0))
        throw UsageError("--max-us and --standby-us must be positive");

    Relock run = run_relock(params, standby_us * 1e-6, max_us * 1e-6);
    judge_coldstart(run.first, max_us, "cold start: ");
    if (!run.slept)
        throw std::runtime_error("standby did not turn the oscillator and dividers off");
    ColdStart again;
    again.locked = run.locked;
    again.failed = run.failed;
    again.band = run.band;
    again.lock_time = run.relock_time;
    again.worst = run.worst;
    judge_coldstart(again, max_us, "wake: ");

    figure(out, "coldstart_lock_us", run.first.lock_time * 1e6, 3);
    figure(out, "relock_time_us", run.relock_time * 1e6, 3);
    out << "searched = " << (run.searched ? 1 : 0) << "\n";
    out << "kept_band = " << run.kept_band << "\n";
    out << "band = " << run.band << "\n";
    return 0;
}

// ----------------------------------------------------------------------------
// step and compare
// ----------------------------------------------------------------------------
int step_command(const Options& options, std::ostream& out)
{
    Params params = read_params(options.text("params"));
    StepRun run{options.integer("band"), options.integer("trim"), options.number("vctrl"),
                options.number("lead"), options.integer("cycles")};
    if (run.band < 0 || run.band > 15 || run.trim < 0 || run.trim > 15)
        throw UsageError("--band and --trim run from 0 to 15");
    if (run.cycles < 2)
        throw UsageError("--cycles must be at least 2");
    if (std::abs(run.lead) >= 0.5 * params.ref_period())
        throw UsageError("--lead must stay within half a reference period");

    Trace trace = run_step(params, run);
    write_trace(options.text("out"), trace);
    figure(out, "first_error_ps", trace.begin()->second.error * 1e12, 3);
    figure(out, "last_error_ps", trace.rbegin()->second.error * 1e12, 3);
    return 0;
}

int compare_command(const Options& options, std::ostream& out)
{
    Trace transistor = read_trace(options.text("transistor"));
    Trace model = read_trace(options.text("model"));
    long cycles = options.has("cycles") ? options.integer("cycles") : 0;
    if (options.has("cycles") && cycles < 2)
        throw UsageError("--cycles must be at least 2");
    figure(out, "model_error_pct", model_error_pct(transistor, model, cycles), 2);
    return 0;
}

// ----------------------------------------------------------------------------
// speed
// ----------------------------------------------------------------------------
int speed_command(const Options& options, std::ostream& out)
{
    Params params = read_params(options.text("params"));
    int runs = options.has("runs") ? options.integer("runs") : 10;
    if (runs < 1)
        throw UsageError("--runs must be at least 1");

    double simulated = 0;
    auto start = std::chrono::steady_clock::now();
    for (int i = 0; i < runs; ++i)
        simulated += run_coldstart(params, 40e-6, nullptr).simulated;
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;

    figure(out, "coldstart_runs", runs, 0);
    figure(out, "simulated_us", simulated * 1e6, 1);
    figure(out, "wall_s", wall.count(), 3);
    figure(out, "simulated_us_per_wall_s", simulated * 1e6 / wall.count(), 0);
    return 0;
}

// ----------------------------------------------------------------------------
// jitter
// ----------------------------------------------------------------------------
int jitter_command(const Options& options, std::ostream& out)
{
    Params params = read_params(options.text("params"));
    NoiseInputs inputs = read_noise(options.text("noise"));
    LoopNoise noise(params, inputs);
    double carrier = params.f_ref * params.n_div;

    auto share = [&](double NoiseShares::*source) {
        return integrated_jitter([&](double f) { return noise.at(f).*source; },
                                 jitter_low_hz, jitter_high_hz, carrier);
    };
    double total = integrated_jitter([&](double f) { return noise.at(f).total(); },
                                     jitter_low_hz, jitter_high_hz, carrier);

    // 20 rows a decade, the last at the top of the band
    std::ofstream table(options.text("out"));
    if (!table)
        throw std::runtime_error("cannot write " + options.text("out"));
    table << "# Estimate of the closed-loop single-sideband phase noise at the " << carrier * 1e-9
          << " GHz output, dBc/Hz, written by loopsim jitter, corner " << params.corner << ", band "
          << inputs.band << ", vtune " << inputs.vtune << " V, trim " << inputs.trim
          << "; pump noise from the both-on .noise run, each entry scaled to lock by its tone transfer\n";
    table << "freq_hz total vco pump filter reference\n";
    int rows = static_cast<int>(std::ceil(std::log10(jitter_high_hz / jitter_low_hz) * 20));
    for (int k = 0; k <= rows; ++k) {
        double f = std::min(jitter_low_hz * std::pow(10.0, k / 20.0), jitter_high_hz);
        NoiseShares at = noise.at(f);
        char line[200];
        std::snprintf(line, sizeof line, "%.6e %.2f %.2f %.2f %.2f %.2f\n", f, 10 * std::log10(at.total()),
                      10 * std::log10(at.vco), 10 * std::log10(at.pump), 10 * std::log10(at.filter),
                      10 * std::log10(at.reference));
        table << line;
    }
    if (!table)
        throw std::runtime_error("cannot write " + options.text("out"));

    LoopFigures figures = loop_figures([&](double f) { return noise.loop().open_loop(f); });
    figure(out, "jitter_ps", total * 1e12, 4);
    figure(out, "jitter_vco_ps", share(&NoiseShares::vco) * 1e12, 4);
    figure(out, "jitter_pump_ps", share(&NoiseShares::pump) * 1e12, 4);
    figure(out, "jitter_filter_ps", share(&NoiseShares::filter) * 1e12, 4);
    figure(out, "jitter_ref_ps", share(&NoiseShares::reference) * 1e12, 4);
    figure(out, "jitter_loop_bw_mhz", figures.unity_hz * 1e-6, 3);
    return 0;
}

// ----------------------------------------------------------------------------
// trim
// ----------------------------------------------------------------------------
int trim_command(const Options&, std::ostream& out)
{
    Logic logic;
    LogicTables tables = read_tables(logic);
    out << "trim = " << tables.trim_entry[table_band(tables, tables.target)] << "\n";
    return 0;
}

struct Command {
    std::vector<std::string> options;
    std::function<int(const Options&, std::ostream&)> run;
};

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = {
        {"analyse",   {{"params", "report", "mode"}, analyse_command}},
        {"coldstart", {{"params", "trace", "max-us", "phases", "mode"}, coldstart_command}},
        {"relock",    {{"params", "standby-us", "max-us", "mode"}, relock_command}},
        {"step",      {{"params", "band", "trim", "vctrl", "lead", "cycles", "out"}, step_command}},
        {"compare",   {{"transistor", "model", "cycles"}, compare_command}},
        {"speed",     {{"params", "runs"}, speed_command}},
        {"jitter",    {{"params", "noise", "out"}, jitter_command}},
        {"trim",      {{}, trim_command}},
    };
    return table;
}

}  // namespace

int run_command(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    try {
        if (words.empty())
            throw UsageError("no command");
        auto found = commands().find(words[0]);
        if (found == commands().end())
            throw UsageError("unknown command '" + words[0] + "'");
        Options options = parse_options({words.begin() + 1, words.end()}, found->second.options);
        return found->second.run(options, out);
    } catch (const UsageError& error) {
        err << "loopsim: " << error.what() << "\n"
            << "usage: loopsim analyse|coldstart|relock|step|compare|speed|jitter|trim --option value ...\n";
        return 2;
    } catch (const std::exception& error) {
        err << "loopsim: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace loopsim
