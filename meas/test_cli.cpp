// ============================================================================
// test_cli.cpp  tests of the swarq-meas command line
// ============================================================================
#include "check.hpp"
#include "cli.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>

namespace {

const std::string sine_file = "tests/cases/meas/sine_4ghz.txt";
const std::string band_file = "tests/cases/meas/band_map.txt";

struct Result {
    int         status;
    std::string out;
    std::string err;
};

Result call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    return {status, out.str(), err.str()};
}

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

    std::string supplies = check::scratch_file("pushing.txt", "# two supplies\n0 1.75 4.3e9\n0 1.85 4.304e9\n");
    check::near(figure(call({"pushing", "--file", supplies}), "pushing_mhz_per_v"), 40.0, 1e-6,
                "cli: pushing_mhz_per_v");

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
