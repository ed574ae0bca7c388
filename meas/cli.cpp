// ============================================================================
// cli.cpp  swarq-meas command line
// ============================================================================
#include "cli.hpp"

#include "bands.hpp"
#include "crossing.hpp"
#include "edgecount.hpp"
#include "loopgain.hpp"
#include "phases.hpp"
#include "spur.hpp"
#include "wave.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace {

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------
using Options = std::map<std::string, std::string>;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const double unbounded = std::numeric_limits<double>::infinity();

Options parse_options(const std::vector<std::string>& args, const std::set<std::string>& allowed)
{
    Options options;
    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& flag = args[i];
        std::string key = flag.compare(0, 2, "--") == 0 ? flag.substr(2) : "";
        if (!allowed.count(key))
            throw UsageError("unknown option " + flag);
        if (i + 1 >= args.size())
            throw UsageError(flag + " needs a value");
        if (!options.emplace(key, args[i + 1]).second)
            throw UsageError(flag + " given twice");
    }
    return options;
}

std::string text(const Options& options, const std::string& key)
{
    auto found = options.find(key);
    if (found == options.end())
        throw UsageError("--" + key + " is required");
    return found->second;
}

double number(const Options& options, const std::string& key)
{
    std::string field = text(options, key);
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (field.empty() || *end != '\0' || !std::isfinite(value))
        throw UsageError("--" + key + " is not a number: " + field);
    return value;
}

double number(const Options& options, const std::string& key, double fallback)
{
    return options.count(key) ? number(options, key) : fallback;
}

int count(const Options& options, const std::string& key)
{
    double value = number(options, key);
    if (value < 1 || value != std::floor(value) || value > 1e6)
        throw UsageError("--" + key + " must be a positive whole number");
    return static_cast<int>(value);
}

Edge edge_option(const Options& options)
{
    std::string edge = text(options, "edge");
    if (edge == "rise")
        return Edge::rise;
    if (edge == "fall")
        return Edge::fall;
    throw UsageError("--edge must be rise or fall");
}

Window window_option(const Options& options)
{
    Window window{number(options, "vlo"), number(options, "vhi")};
    if (!(window.low < window.high))
        throw UsageError("--vlo must be below --vhi");
    return window;
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------
void print_figure(std::ostream& out, const char* name, double value)
{
    char line[96];
    std::snprintf(line, sizeof line, "%s = %.12g\n", name, value);
    out << line;
}

void print_time(std::ostream& out, double seconds)
{
    char line[48];
    std::snprintf(line, sizeof line, "%.12e\n", seconds);
    out << line;
}

// ----------------------------------------------------------------------------
// Waveform commands
// ----------------------------------------------------------------------------
struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

Trace read_signal(const Options& options)
{
    std::string file   = text(options, "file");
    std::string signal = text(options, "signal");
    if (!options.count("minus")) {
        Waveform wave = read_waveform(file, {signal});
        return {wave.time, wave.columns[0]};
    }
    Waveform wave = read_waveform(file, {signal, text(options, "minus")});
    return {wave.time, difference(wave.columns[0], wave.columns[1])};
}

void edges_command(const Options& options, std::ostream& out)
{
    Edge   edge  = edge_option(options);
    double level = number(options, "level");
    double from  = number(options, "from", -unbounded);
    double to    = number(options, "to", unbounded);
    Trace  trace = read_signal(options);

    std::vector<double> edges = crossings(trace.time, trace.value, level, edge, from, to);
    if (edges.empty())
        throw std::runtime_error("no edges found");
    for (double t : edges)
        print_time(out, t);
}

void freq_command(const Options& options, std::ostream& out)
{
    double level = number(options, "level");
    double from  = number(options, "from");
    double to    = number(options, "to");
    Trace  trace = read_signal(options);

    double hertz = frequency(crossings(trace.time, trace.value, level, Edge::rise, from, to));
    print_figure(out, "frequency_hz", hertz);
}

void write_trace(const std::string& path, const std::vector<CycleError>& cycles)
{
    std::ofstream trace(path);
    if (!trace)
        throw std::runtime_error("cannot write " + path);
    char line[96];
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        std::snprintf(line, sizeof line, "%zu %.12e %.6e\n", k, cycles[k].reference, cycles[k].error);
        trace << line;
    }
    if (!trace.flush())
        throw std::runtime_error("cannot write " + path);
}

void phase_command(const Options& options, std::ostream& out)
{
    double level = number(options, "level");
    int    last  = count(options, "last");
    Waveform wave = read_waveform(text(options, "file"), {text(options, "ref"), text(options, "fb")});

    std::vector<double> reference = crossings(wave.time, wave.columns[0], level, Edge::rise);
    std::vector<double> feedback  = crossings(wave.time, wave.columns[1], level, Edge::rise);
    PhaseError error = phase_error(reference, feedback, last);
    if (options.count("trace"))
        write_trace(text(options, "trace"), cycle_errors(reference, feedback));
    print_figure(out, "start_error_ps", error.start * 1e12);
    print_figure(out, "lock_error_ps",  error.lock * 1e12);
    print_figure(out, "mean_error_ps",  error.mean * 1e12);
    print_figure(out, "drift_ps",       error.drift * 1e12);
}

// Every reference edge in the window has its own feedback edge, and every
// feedback period holds exactly --divide rising clock edges.
void count_command(const Options& options, std::ostream& out)
{
    double level  = number(options, "level");
    double from   = number(options, "from");
    double to     = number(options, "to");
    int    divide = count(options, "divide");
    std::vector<std::string> signals = {text(options, "ref"), text(options, "fb"), text(options, "clock")};
    if (options.count("minus"))
        signals.push_back(text(options, "minus"));
    Waveform wave = read_waveform(text(options, "file"), signals);

    std::vector<double> clock_wave = options.count("minus") ? difference(wave.columns[2], wave.columns[3])
                                                            : wave.columns[2];
    std::vector<double> reference = crossings(wave.time, wave.columns[0], level, Edge::rise, from, to);
    std::vector<double> feedback  = crossings(wave.time, wave.columns[1], level, Edge::rise, from, to);
    std::vector<double> clock     = crossings(wave.time, clock_wave, number(options, "clock-level"), Edge::rise);
    DivideCount cycles = divide_count(clock, feedback);

    bool paired = reference.size() == feedback.size() && cycle_errors(reference, feedback).size() == reference.size();
    bool ok     = paired && cycles.fewest == divide && cycles.most == divide;
    print_figure(out, "ref_edges",  static_cast<double>(reference.size()));
    print_figure(out, "fb_edges",   static_cast<double>(feedback.size()));
    print_figure(out, "cycles_min", cycles.fewest);
    print_figure(out, "cycles_max", cycles.most);
    print_figure(out, "count_ok",   ok ? 1 : 0);
}

// The window must hold --cycles whole output periods' worth of input edges,
// so a record cut short fails rather than passing on fewer periods.
void edgecount_command(const Options& options, std::ostream& out)
{
    int    divide = count(options, "divide");
    int    cycles = count(options, "cycles");
    double from   = number(options, "from");
    double to     = number(options, "to");
    Waveform wave = read_waveform(text(options, "file"), {text(options, "clock"), text(options, "output")});
    if (wave.time.empty() || from < wave.time.front() || to > wave.time.back())
        throw std::runtime_error("counting window outside the record");

    std::vector<double> clock  = crossings(wave.time, wave.columns[0], number(options, "clock-level"), Edge::rise);
    std::vector<double> output = crossings(wave.time, wave.columns[1], number(options, "level"), Edge::rise);
    EdgeCount edges = count_edges(clock, output, divide, from, to);
    if (edges.clocks < cycles * divide)
        throw std::runtime_error(std::to_string(edges.clocks) + " input edges in the window, "
                                 + std::to_string(cycles * divide) + " needed");
    print_figure(out, "input_edges",   edges.clocks);
    print_figure(out, "periods",       edges.periods);
    print_figure(out, "missing_edges", edges.missing);
    print_figure(out, "extra_edges",   edges.extra);
}

// The control is read before the first compared edge and over the last whole
// reference period. A lagging feedback edge must move it the way that raises
// the oscillator frequency (--gain is the sign of df/dV), and the offset must
// shrink.
void correction_command(const Options& options, std::ostream& out)
{
    double level = number(options, "level");
    double gain  = number(options, "gain");
    if (gain != 1 && gain != -1)
        throw UsageError("--gain must be 1 or -1");
    Waveform wave = read_waveform(text(options, "file"),
                                  {text(options, "ref"), text(options, "fb"), text(options, "control")});

    std::vector<double> reference = crossings(wave.time, wave.columns[0], level, Edge::rise);
    std::vector<double> feedback  = crossings(wave.time, wave.columns[1], level, Edge::rise);
    std::vector<CycleError> cycles = cycle_errors(reference, feedback);
    if (cycles.size() < 3)
        throw std::runtime_error(std::to_string(cycles.size()) + " paired reference edges, 3 needed");

    double period = (reference.back() - reference.front()) / (reference.size() - 1);
    double first  = std::min(cycles.front().reference, cycles.front().reference + cycles.front().error);
    double before = average(wave.time, wave.columns[2], first - period / 4, first - period / 8);
    double after  = average(wave.time, wave.columns[2], reference[reference.size() - 2], reference.back());
    double move   = after - before;
    double error_first = cycles.front().error;
    double error_last  = cycles.back().error;

    bool ok = error_first != 0 && move * gain * error_first > 0 && std::fabs(error_last) < std::fabs(error_first);
    print_figure(out, "first_error_ps",  error_first * 1e12);
    print_figure(out, "last_error_ps",   error_last * 1e12);
    print_figure(out, "control_move_mv", move * 1e3);
    print_figure(out, "correction_ok",   ok ? 1 : 0);
}

// A whole number of reference periods from --from, resampled, with the drift
// removed. The sideband needs --kvco.
void spur_command(const Options& options, std::ostream& out)
{
    double fref    = number(options, "fref");
    double from    = number(options, "from");
    int    periods = count(options, "periods");
    int    points  = options.count("points") ? count(options, "points") : 1024;
    Waveform wave  = read_waveform(text(options, "file"), {text(options, "signal")});

    Tone tone = reference_tone(wave.time, wave.columns[0], fref, from, periods, points);
    print_figure(out, "amplitude_v", tone.amplitude);
    print_figure(out, "drift_v_per_s", tone.drift);
    if (options.count("kvco")) {
        double kvco = number(options, "kvco");
        print_figure(out, "spur_dbc", sideband_dbc(tone.amplitude, kvco, fref));
    }
}

// ----------------------------------------------------------------------------
// Band table commands
// ----------------------------------------------------------------------------
void bandmap_command(const Options& options, std::ostream& out)
{
    Window  window = window_option(options);
    BandMap map    = band_map(read_band_table(text(options, "file")), window);

    print_figure(out, "fmin_ghz", map.fmin * 1e-9);
    print_figure(out, "fmax_ghz", map.fmax * 1e-9);
    if (map.has_pairs)
        print_figure(out, "overlap_min_pct", map.overlap_min_pct);
    print_figure(out, "kvco_min_mhz_per_v", map.kvco_min * 1e-6);
    print_figure(out, "kvco_flatness_pct",  map.kvco_flatness_pct);
}

// The figure is a magnitude; the signed slope and its place follow it.
void pushing_command(const Options& options, std::ostream& out)
{
    Pushing worst = worst_pushing(read_pushing_table(text(options, "file")));
    print_figure(out, "pushing_mhz_per_v", std::fabs(worst.slope) * 1e-6);
    print_figure(out, "pushing_signed_mhz_per_v", worst.slope * 1e-6);
    print_figure(out, "pushing_band", worst.band);
    print_figure(out, "pushing_vtune_v", worst.vtune);
}

void pickband_command(const Options& options, std::ostream& out)
{
    double   target = number(options, "target");
    Window   window = window_option(options);
    BandPick pick   = pick_band(read_band_table(text(options, "file")), target, window);

    print_figure(out, "band", pick.band);
    print_figure(out, "vtune_v", pick.vtune);
    print_figure(out, "kvco_mhz_per_v", pick.kvco * 1e-6);
}

// ----------------------------------------------------------------------------
// Quadrature commands
// ----------------------------------------------------------------------------
std::vector<std::string> list_option(const Options& options, const std::string& key, std::size_t size)
{
    std::vector<std::string> items;
    std::istringstream stream(text(options, key));
    for (std::string item; std::getline(stream, item, ',');)
        items.push_back(item);
    if (items.size() != size || std::count(items.begin(), items.end(), std::string()) != 0)
        throw UsageError("--" + key + " needs " + std::to_string(size) + " comma-separated names");
    return items;
}

double positive(const Options& options, const std::string& key)
{
    double value = number(options, key);
    if (!(value > 0))
        throw UsageError("--" + key + " must be positive");
    return value;
}

// Phases are I, Q, Ib, Qb in that order, each a column or a column less its
// --minus partner, all timed on rising edges through --level.
void phases_command(const Options& options, std::ostream& out)
{
    std::vector<std::string> names = list_option(options, "phases", 4);
    std::vector<std::string> signals = names;
    if (options.count("minus")) {
        std::vector<std::string> minus = list_option(options, "minus", 4);
        signals.insert(signals.end(), minus.begin(), minus.end());
    }
    double level  = number(options, "level");
    double period = positive(options, "period");
    double from   = number(options, "from");
    double to     = number(options, "to", unbounded);
    int    cycles = count(options, "cycles");
    Waveform wave = read_waveform(text(options, "file"), signals);

    std::array<std::vector<double>, 4> rising, falling;
    for (int k = 0; k < 4; ++k) {
        std::vector<double> value = options.count("minus") ? difference(wave.columns[k], wave.columns[k + 4])
                                                           : wave.columns[k];
        rising[k]  = crossings(wave.time, value, level, Edge::rise, from, to);
        falling[k] = crossings(wave.time, value, level, Edge::fall, from, to);
    }
    QuadratureSpacing spacing = quadrature_spacing(rising, period, cycles);

    const char* spacing_names[4] = {"spacing_iq_deg", "spacing_qib_deg", "spacing_ibqb_deg", "spacing_qbi_deg"};
    const char* duty_names[4]    = {"duty_i_pct", "duty_q_pct", "duty_ib_pct", "duty_qb_pct"};
    for (int k = 0; k < 4; ++k)
        print_figure(out, spacing_names[k], spacing.spacing_deg[k]);
    for (int k = 0; k < 4; ++k)
        print_figure(out, duty_names[k], 100 * duty_cycle(rising[k], falling[k], period, cycles));
    print_figure(out, "error_deg", spacing.error_deg);
    print_figure(out, "cycles", spacing.cycles);
}

// Mean time from each --input edge to the next rising --output edge
void delay_command(const Options& options, std::ostream& out)
{
    std::vector<std::string> signals = {text(options, "input"), text(options, "output")};
    if (options.count("input-minus"))
        signals.push_back(text(options, "input-minus"));
    double period = positive(options, "period");
    double from   = number(options, "from");
    int    cycles = count(options, "cycles");
    Edge   edge   = edge_option(options);
    Waveform wave = read_waveform(text(options, "file"), signals);

    std::vector<double> input = options.count("input-minus") ? difference(wave.columns[0], wave.columns[2])
                                                             : wave.columns[0];
    std::vector<double> first  = crossings(wave.time, input, number(options, "input-level"), edge, from);
    std::vector<double> second = crossings(wave.time, wave.columns[1], number(options, "level"), Edge::rise, from);
    Lag lag = mean_lag(first, second, period);
    if (lag.count < cycles)
        throw std::runtime_error(std::to_string(lag.count) + " edge pairs, " + std::to_string(cycles) + " needed");
    print_figure(out, "delay_ps", lag.mean * 1e12);
}

// ----------------------------------------------------------------------------
// Loop gain command
// ----------------------------------------------------------------------------
// The file holds the loaded filter's transimpedance against frequency, real
// and imaginary parts in two columns.
void loopgain_command(const Options& options, std::ostream& out)
{
    Waveform table = read_waveform(text(options, "file"), {text(options, "real"), text(options, "imag")});
    std::vector<std::complex<double>> impedance;
    for (std::size_t k = 0; k < table.time.size(); ++k)
        impedance.emplace_back(table.columns[0][k], table.columns[1][k]);
    LoopGain gain{positive(options, "kvco"), positive(options, "icp"), number(options, "divide"),
                  number(options, "delay")};

    Crossover result = crossover(table.time, impedance, gain);
    print_figure(out, "crossover_mhz", result.frequency * 1e-6);
    print_figure(out, "phase_margin_deg", result.margin_deg);
}

// ----------------------------------------------------------------------------
// Command table

// ----------------------------------------------------------------------------
struct Command {
    std::set<std::string> options;
    void (*action)(const Options&, std::ostream&);
};

const std::map<std::string, Command> commands = {
    {"edges",    {{"file", "signal", "minus", "level", "edge", "from", "to"}, edges_command}},
    {"freq",     {{"file", "signal", "minus", "level", "from", "to"},         freq_command}},
    {"phase",    {{"file", "ref", "fb", "level", "last", "trace"},            phase_command}},
    {"count",    {{"file", "ref", "fb", "level", "clock", "minus", "clock-level", "divide", "from", "to"},
                  count_command}},
    {"correction", {{"file", "ref", "fb", "level", "control", "gain"},        correction_command}},
    {"edgecount", {{"file", "clock", "clock-level", "output", "level", "divide", "from", "to", "cycles"},
                   edgecount_command}},
    {"spur",     {{"file", "signal", "fref", "from", "periods", "points", "kvco"}, spur_command}},
    {"bandmap",  {{"file", "vlo", "vhi"},                                     bandmap_command}},
    {"pushing",  {{"file"},                                                   pushing_command}},
    {"pickband", {{"file", "target", "vlo", "vhi"},                           pickband_command}},
    {"phases",   {{"file", "phases", "minus", "level", "period", "from", "to", "cycles"}, phases_command}},
    {"delay",    {{"file", "input", "input-minus", "input-level", "edge", "output", "level", "period",
                   "from", "cycles"},                                          delay_command}},
    {"loopgain", {{"file", "real", "imag", "kvco", "icp", "divide", "delay"},  loopgain_command}},
};

}  // namespace

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        auto command = args.empty() ? commands.end() : commands.find(args[0]);
        if (command == commands.end())
            throw UsageError("usage: swarq-meas edges|freq|phase|count|edgecount|correction|bandmap|pushing|pickband|phases|delay|spur|loopgain --option value ...");
        command->second.action(parse_options(args, command->second.options), out);
        return 0;
    } catch (const UsageError& error) {
        err << "swarq-meas: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        err << "swarq-meas: " << error.what() << "\n";
        return 1;
    }
}
