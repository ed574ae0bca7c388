// ============================================================================
// test_cli.cpp  tests of the swarq-meas command line
// ============================================================================
#include "check.hpp"
#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>

namespace {

const std::string sine_file = "tests/cases/meas/sine_4ghz.txt";
const std::string band_file = "tests/cases/meas/band_map.txt";

using check::Result;
using check::call;

std::vector<std::string> lines(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> result;
    for (std::string line; std::getline(in, line);)
        result.push_back(line);
    return result;
}

double figure(const Result& result, const std::string& name)
{
    for (const std::string& line : lines(result.out))
        if (line.compare(0, name.size() + 3, name + " = ") == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::numeric_limits<double>::quiet_NaN();
}

void refused(const std::vector<std::string>& args, const std::string& what)
{
    Result result = call(args);
    check::that(result.status != 0 && result.out.empty() && lines(result.err).size() == 1,
                "cli: " + what + " fails with one line");
}

// 125 MHz reference and feedback sines, feedback later by lag
std::string loop_file(double lag)
{
    const double pi = 3.14159265358979323846;
    std::string text = " time            v(ref)          v(fb)          \n";
    char row[96];
    for (int i = 0; i <= 4100; ++i) {
        double t = i * 20e-12;
        std::snprintf(row, sizeof row, " %.8e  %.8e  %.8e \n", t,
                      0.9 + 0.9 * std::sin(2 * pi * 125e6 * t),
                      0.9 + 0.9 * std::sin(2 * pi * 125e6 * (t - lag)));
        text += row;
    }
    return check::scratch_file("loop.txt", text);
}

// Reference, feedback that starts lag late and shrinks by shrink a cycle
// from 8 ns on, a clock that is feedback multiplied by ratio, and a control
// that moves by move
std::string locked_file(const std::string& name, double lag, double shrink, double move, double ratio)
{
    const double pi = 3.14159265358979323846;
    std::string text = " time v(ref) v(fb) v(outp) v(outn) v(vctrl)\n";
    char row[160];
    for (int i = 0; i <= 9000; ++i) {
        double t       = i * 10e-12;
        double delay   = lag * std::pow(shrink, std::max(t - 8e-9, 0.0) / 8e-9);
        double clock   = std::sin(2 * pi * ratio * 125e6 * (t - delay) - 0.3);
        double control = 0.9 + (t > 8e-9 ? move * std::min((t - 8e-9) / 60e-9, 1.0) : 0.0);
        std::snprintf(row, sizeof row, " %.8e %.8e %.8e %.8e %.8e %.8e\n", t,
                      0.9 + 0.9 * std::sin(2 * pi * 125e6 * t),
                      0.9 + 0.9 * std::sin(2 * pi * 125e6 * (t - delay)),
                      0.9 + 0.2 * clock, 0.9 - 0.2 * clock, control);
        text += row;
    }
    return check::scratch_file(name, text);
}

Result correction(const std::string& file, const std::string& gain)
{
    return call({"correction", "--file", file, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.9",
                 "--control", "v(vctrl)", "--gain", gain});
}

Result count_run(const std::string& file, const std::string& divide)
{
    return call({"count", "--file", file, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.9",
                 "--clock", "v(outp)", "--minus", "v(outn)", "--clock-level", "0", "--divide", divide,
                 "--from", "4e-9", "--to", "86e-9"});
}

}  // namespace

void cli_tests()
{
    // Edges on the ngspice file
    Result rise = call({"edges", "--file", sine_file, "--signal", "outp", "--level", "0.9", "--edge", "rise"});
    Result fall = call({"edges", "--file", sine_file, "--signal", "outp", "--level", "0.9", "--edge", "fall"});
    check::that(rise.status == 0 && lines(rise.out).size() == 4, "cli: 4 rising edges");
    check::that(fall.status == 0 && lines(fall.out).size() == 5, "cli: 5 falling edges");
    check::near(std::stod(rise.out), 218.75e-12, 0.01e-12, "cli: first rise at 218.75 ps");
    check::near(std::stod(fall.out), 93.75e-12, 0.01e-12, "cli: first fall at 93.75 ps");

    Result swapped = call({"edges", "--file", sine_file, "--signal", "outn", "--minus", "v(outp)",
                           "--level", "0", "--edge", "rise", "--from", "0.2e-9"});
    check::near(std::stod(swapped.out), 343.75e-12, 0.01e-12, "cli: outn minus outp rises when outp falls");

    Result freq = call({"freq", "--file", sine_file, "--signal", "outp", "--minus", "outn",
                        "--level", "0", "--from", "0", "--to", "1.2e-9"});
    check::near(figure(freq, "frequency_hz") / 4.0e9, 1.0, 1e-4, "cli: frequency of the ngspice sine");
    refused({"freq", "--file", sine_file, "--signal", "outp", "--level", "0.9", "--from", "0", "--to", "0.5e-9"},
            "two edges in the window");

    // Phase error
    std::string loop = loop_file(30e-12);
    Result lag  = call({"phase", "--file", loop, "--ref", "ref", "--fb", "fb", "--level", "0.9", "--last", "5"});
    Result lead = call({"phase", "--file", loop, "--ref", "fb", "--fb", "ref", "--level", "0.9", "--last", "5"});
    check::near(figure(lag, "mean_error_ps"), 30.0, 0.01, "cli: lagging feedback gives +30 ps");
    check::near(figure(lag, "lock_error_ps"), 30.0, 0.01, "cli: lock error 30 ps");
    check::near(figure(lag, "start_error_ps"), 30.0, 0.01, "cli: start error 30 ps");
    check::near(figure(lead, "mean_error_ps"), -30.0, 0.01, "cli: leading feedback gives -30 ps");
    refused({"phase", "--file", loop, "--ref", "ref", "--fb", "fb", "--level", "0.9", "--last", "10"},
            "too few paired edges");
    check::near(figure(lag, "drift_ps"), 0.0, 0.01, "cli: no drift at a steady lag");

    // Per-cycle trace
    std::string trace = check::scratch_file("trace.txt", "");
    Result traced = call({"phase", "--file", loop, "--ref", "ref", "--fb", "fb", "--level", "0.9", "--last", "5",
                          "--trace", trace});
    std::FILE* trace_file = std::fopen(trace.c_str(), "r");
    int    cycle = -1, rows = 0;
    double ref_time = 0, error = 0;
    bool   steady = trace_file != nullptr;
    while (trace_file && std::fscanf(trace_file, "%d %lf %lf", &cycle, &ref_time, &error) == 3) {
        steady = steady && cycle == rows && std::fabs(error - 30e-12) < 0.01e-12
              && std::fabs(ref_time - (rows + 1) * 8e-9) < 0.01e-12;
        ++rows;
    }
    if (trace_file)
        std::fclose(trace_file);
    check::that(traced.status == 0 && steady && rows == 10, "cli: trace holds 10 cycles of +30 ps from 8 ns");
    refused({"phase", "--file", loop, "--ref", "ref", "--fb", "fb", "--level", "0.9", "--last", "5",
             "--trace", "/nonexistent/trace.txt"}, "trace that can't be written");

    // Division ratio and correction in a locked record
    std::string lagging_fb  = locked_file("lagging.txt", 150e-12, 0.8, 0.012, 32);
    std::string growing_fb  = locked_file("growing.txt", 150e-12, 1.1, 0.012, 32);
    std::string falling     = locked_file("falling.txt", 150e-12, 0.8, -0.012, 32);
    std::string leading_fb  = locked_file("leading.txt", -150e-12, 0.8, -0.012, 32);
    std::string wrong_ratio = locked_file("ratio31.txt", 150e-12, 0.8, 0.012, 31);

    Result by32 = count_run(lagging_fb, "32");
    check::that(by32.status == 0 && figure(by32, "count_ok") == 1 && figure(by32, "cycles_min") == 32
                && figure(by32, "cycles_max") == 32 && figure(by32, "ref_edges") == 10
                && figure(by32, "fb_edges") == 10, "cli: 10 ref and fb edges, 32 cycles each");
    check::that(figure(count_run(lagging_fb, "16"), "count_ok") == 0, "cli: ratio 16 is refused");
    Result by31 = count_run(wrong_ratio, "32");
    check::that(figure(by31, "count_ok") == 0 && figure(by31, "cycles_max") == 31, "cli: clock at 31 times fb");
    refused({"count", "--file", lagging_fb, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.9",
             "--clock", "v(outq)", "--clock-level", "0", "--divide", "32", "--from", "0", "--to", "1"},
            "count of a missing column");

    Result rising = correction(lagging_fb, "1");
    check::that(rising.status == 0 && figure(rising, "correction_ok") == 1, "cli: late fb, control up, gain +");
    check::near(figure(rising, "control_move_mv"), 12.0, 0.01, "cli: control moved 12 mV");
    check::near(figure(rising, "first_error_ps"), 150.0, 1.0, "cli: first error +150 ps");
    check::near(figure(rising, "last_error_ps"), 150.0 * std::pow(0.8, 10), 0.5, "cli: last error");
    check::that(figure(correction(lagging_fb, "-1"), "correction_ok") == 0, "cli: late fb, control up, gain -");
    check::that(figure(correction(falling, "1"), "correction_ok") == 0, "cli: late fb, control down, gain +");
    check::that(figure(correction(falling, "-1"), "correction_ok") == 1, "cli: late fb, control down, gain -");
    check::that(figure(correction(leading_fb, "1"), "correction_ok") == 1, "cli: early fb, control down, gain +");
    check::that(figure(correction(growing_fb, "1"), "correction_ok") == 0, "cli: growing offset");
    refused({"correction", "--file", lagging_fb, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.9",
             "--control", "v(vctrl)", "--gain", "2"}, "gain other than 1 or -1");
    std::string garbled = check::scratch_file("garbled.txt", " time v(ref) v(fb) v(vctrl)\n 0 0.1 0.2\n 1e-9 x 0.3 0.4\n");
    refused({"correction", "--file", garbled, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.9",
             "--control", "v(vctrl)", "--gain", "1"}, "garbled correction record");

    // Band table commands
    Result map = call({"bandmap", "--file", band_file, "--vlo", "0.2", "--vhi", "1.6"});
    check::that(map.status == 0 && lines(map.out).size() == 5, "cli: bandmap prints 5 figures");
    check::near(figure(map, "fmin_ghz"), 4.10, 1e-9, "cli: fmin_ghz");
    check::near(figure(map, "fmax_ghz"), 4.44, 1e-9, "cli: fmax_ghz");
    check::near(figure(map, "overlap_min_pct"), 100.0 * 40 / 140, 1e-6, "cli: overlap_min_pct");
    check::near(figure(map, "kvco_min_mhz_per_v"), 100.0, 1e-6, "cli: kvco_min_mhz_per_v");
    check::near(figure(map, "kvco_flatness_pct"), 100.0 * 20 / 220, 1e-6, "cli: kvco_flatness_pct");

    Result pick = call({"pickband", "--file", band_file, "--target", "4.3e9", "--vlo", "0.2", "--vhi", "1.6"});
    check::near(figure(pick, "band"), 1.0, 0.0, "cli: band 1 picked");
    check::near(figure(pick, "vtune_v"), 0.6 + 0.02 / 0.11, 1e-9, "cli: vtune_v");
    check::near(figure(pick, "kvco_mhz_per_v"), 110.0, 1e-6, "cli: kvco_mhz_per_v");

    std::string supplies = check::scratch_file("pushing.txt", "# two supplies\n0 0.45 1.75 4.3e9\n0 0.45 1.85 4.304e9\n"
                                               "0 1.35 1.75 4.3e9\n0 1.35 1.85 4.295e9\n");
    Result push = call({"pushing", "--file", supplies});
    check::near(figure(push, "pushing_mhz_per_v"), 50.0, 1e-6, "cli: pushing_mhz_per_v");
    check::near(figure(push, "pushing_signed_mhz_per_v"), -50.0, 1e-6, "cli: pushing_signed_mhz_per_v");
    check::near(figure(push, "pushing_vtune_v"), 1.35, 1e-9, "cli: pushing_vtune_v");

    // Bad input and options
    refused({"edges", "--file", "tests/cases/meas/absent.txt", "--signal", "outp", "--level", "0.9", "--edge", "rise"},
            "missing file");
    refused({"edges", "--file", sine_file, "--signal", "outx", "--level", "0.9", "--edge", "rise"}, "missing column");
    refused({}, "no command");
    refused({"jitter", "--file", sine_file}, "unknown command");
    refused({"pushing", "--file", supplies, "--vdd", "1.8"}, "unknown option");
    refused({"pushing", "--file"}, "missing value");
    refused({"pushing", "--file", supplies, "--file", supplies}, "repeated option");
    refused({"edges", "--file", sine_file, "--signal", "outp", "--edge", "rise"}, "missing level");
    refused({"edges", "--file", sine_file, "--signal", "outp", "--level", "0.9", "--edge", "up"}, "bad edge");
    refused({"edges", "--file", sine_file, "--signal", "outp", "--level", "high", "--edge", "rise"}, "bad level");
    refused({"phase", "--file", loop, "--ref", "ref", "--fb", "fb", "--level", "0.9", "--last", "0"}, "zero last");
    refused({"bandmap", "--file", band_file, "--vlo", "1.6", "--vhi", "0.2"}, "inverted window");
}
