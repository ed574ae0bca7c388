// ============================================================================
// test_params.cpp  tests of the parameter reader and command line
// ============================================================================
#include "analysis.hpp"
#include "check.hpp"
#include "logic.hpp"
#include "cli.hpp"
#include "interpolate.hpp"
#include "params.hpp"

#include <regex>
#include <sstream>

using namespace loopsim;

namespace {

int run(const std::vector<std::string>& words, std::string* printed = nullptr)
{
    std::ostringstream out;
    std::ostringstream err;
    int status = run_command(words, out, err);
    if (printed)
        *printed = out.str();
    return status;
}

// The synthetic file without its tuning dynamics
std::string without_dynamics()
{
    return std::regex_replace(check::read_file(check::synthetic), std::regex("tuning_dynamics[^\n]*\n"), "");
}

// The synthetic file without its start-up record
std::string without_startup()
{
    return std::regex_replace(check::read_file(check::synthetic), std::regex("startup_error[^\n]*\n"), "");
}

// The synthetic file with one line changed
std::string edited(const std::string& pattern, const std::string& replacement)
{
    std::string text = check::read_file(check::synthetic);
    return std::regex_replace(text, std::regex(pattern), replacement, std::regex_constants::format_first_only);
}

}  // namespace

void params_tests()
{
    // Good file
    Params params = read_params(check::synthetic);
    check::that(params.corner == "synthetic", "corner name read");
    check::near(params.f_ref, 125e6, 0, "f_ref read");
    check::that(params.n_div == 32, "n_div read");
    check::that(params.tuning[15].size() == 5, "band 15 has its 5 points");
    check::near(params.pump[8][2].up, 470e-6, 1e-12, "trim 8 pump current read");
    check::that(admittance_sets(params).size() == 3, "admittance grouped by 3 control voltages");

    // Missing and garbled files
    check::fails([] { read_params("tests/cases/model/no-such-file.txt"); }, "missing file fails");
    check::fails([] { parse_params(edited("vdd           1.80", "vdd           1.8O"), "garbled"); },
                 "garbled number fails");
    check::fails([] { parse_params(edited("pfd_delay_s   2.7e-10\n", ""), "cut"); }, "missing key fails");
    check::fails([] { parse_params(edited("temp          27", "tempo         27"), "unknown"); },
                 "unknown key fails");
    check::fails(
        [] {
            std::string text = check::read_file(check::synthetic);
            text = std::regex_replace(text, std::regex("tuning         3 (0\\.675|0\\.900|1\\.125) \\S+\n"), "");
            parse_params(text, "few");
        },
        "band with 2 tuning points fails");
    check::fails([] { parse_params(edited("pump          11 1.350 \\S+ \\S+\n", ""), "span"); },
                 "pump table short of the window fails");
    check::fails([] { parse_params(edited("admittance    0.90 1.0e\\+08 0 0.5e-12\n", ""), "narrow"); },
                 "admittance short of 100 MHz fails");
    check::fails([] { parse_params(edited("n_div         32", "n_div         32 33"), "extra"); },
                 "extra field fails");
    check::fails([] { parse_params("", "empty"); }, "empty file fails");

    // The rest of the vctrl node sits beside C2
    Params loaded = parse_params(edited("vctrl_load    0\n", "vctrl_load    0.1e-12\n"), "loaded");
    check::near(loaded.filter.c_ctrl, 0.1e-12, 1e-18, "vctrl load read");
    check::near(loaded.filter.at_ctrl(), 1.1e-12, 1e-18, "vctrl load beside C2");
    check::near(params.filter.c_ctrl, 0, 0, "synthetic vctrl load is zero");
    check::fails([] { parse_params(edited("vctrl_load    0\n", ""), "no load"); }, "missing vctrl load fails");
    check::fails([] { parse_params(edited("vctrl_load    0", "vctrl_load    -0.1e-12"), "negative"); },
                 "negative vctrl load fails");

    // Tuning dynamics
    std::string lag_line = "tuning_dynamics 0.675 0.6 20e-9\ntuning_dynamics 1.125 0.8 60e-9\n";
    Params lagging = parse_params(without_dynamics() + lag_line, "lagging");
    check::near(tuning_lag_at(lagging, 0.9).a, 0.7, 1e-12, "lag share blended between points");
    check::near(tuning_lag_at(lagging, 0.9).tau, 40e-9, 1e-20, "lag time constant blended between points");
    check::near(tuning_lag_at(lagging, 0.5).tau, 20e-9, 1e-20, "lag held below the first point");
    check::near(tuning_lag_at(lagging, 1.3).a, 0.8, 1e-12, "lag held above the last point");
    check::fails([] { parse_params(without_dynamics(), "no lag"); }, "missing tuning_dynamics fails");
    for (const char* bad : {"tuning_dynamics 0.9 0 20e-9\n", "tuning_dynamics 0.9 1.6 20e-9\n",
                            "tuning_dynamics 0.9 0.7 -1e-9\n", "tuning_dynamics 0.9 0.7\n",
                            "tuning_dynamics 0.9 0.7 2O-9\n",
                            "tuning_dynamics 0.9 0.7 20e-9\ntuning_dynamics 0.9 0.6 30e-9\n"})
        check::fails([&] { parse_params(without_dynamics() + bad, "bad lag"); },
                     std::string("bad tuning_dynamics record fails: ") + bad);

    // Command line
    std::string printed;
    check::that(run({"analyse", "--params", "tests/cases/model/no-such-file.txt"}) != 0,
                "analyse exits non-zero without its parameter file");
    std::string garbled = check::scratch_file("garbled.txt", edited("f_ref         125e6", "f_ref         fast"));
    check::that(run({"analyse", "--params", garbled}) != 0, "analyse exits non-zero on a garbled file");
    check::that(run({"coldstart", "--params", garbled}) != 0, "coldstart exits non-zero on a garbled file");
    check::that(run({"analyse"}) != 0, "analyse without --params fails");
    check::that(run({"analyse", "--params", check::synthetic, "--bogus", "1"}) != 0, "unknown option fails");
    check::that(run({"fly"}) != 0, "unknown command fails");
    check::that(run({"analyse", "--params", check::synthetic}, &printed) == 0
                    && printed.find("bw_min_mhz = ") != std::string::npos
                    && printed.find("pm_min_deg = ") != std::string::npos,
                "analyse prints its figures");

    // Monotone cubic
    MonotoneCubic curve({0, 1, 2, 3}, {0, 1, 1.1, 5});
    check::near(curve.value(2), 1.1, 1e-15, "cubic passes through its points");
    bool monotone = true;
    for (double x = 0; x < 3; x += 0.01)
        monotone = monotone && curve.value(x + 0.01) >= curve.value(x);
    check::that(monotone, "cubic stays monotone across a flat step");
    check::near(curve.value(-1), 0, 0, "cubic held flat below its points");
    MonotoneCubic straight({0, 1, 2}, {1, 3, 5});
    check::near(straight.slope(0.7), 2, 1e-12, "cubic slope of a straight line");

    // A band mapped at mid control alone serves the search and is not judged
    {
        std::string text = std::regex_replace(check::read_file(check::synthetic),
                                              std::regex("tuning +3 +(0\\.450|0\\.675|1\\.125|1\\.350) [^\n]*\n"), "");
        Params partial = parse_params(text, "partial");
        check::that(partial.mid_only[3] && partial.tuning[3].size() == 1, "band 3 mapped at mid control only");
        check::that(!partial.mid_only[4], "band 4 keeps its map");
        Logic logic;
        Analysis judged = analyse(partial, read_tables(logic));
        bool band3 = false;
        for (const auto& point : judged.points)
            band3 = band3 || point.band == 3;
        check::that(!band3 && !judged.points.empty(), "band mapped at mid control alone is not judged");
        std::string off = std::regex_replace(text, std::regex("(tuning +3 +)0\\.900"), "$010.850");
        check::fails([&] { parse_params(off, "off"); }, "a single point away from mid control fails");
    }

    // Tap network and charge against offset
    std::string slow = "tap_network 0.9 0.03 2e-6\ntap_network 0.9 -0.01 4e-9\ntap_network 1.1 0.05 1e-6\n";
    Params tapped = parse_params(check::read_file(check::synthetic) + slow, "taps");
    TuningLag lag = tuning_lag_at(tapped, 0.95);
    check::that(lag.slow.size() == 2, "tap terms of the nearest control voltage");
    check::near(lag.slow[0].share, 0.03, 1e-12, "tap share read");
    check::that(tuning_lag_at(tapped, 1.05).slow.size() == 1, "tap terms above taken from 1.1 V");
    check::that(tuning_lag_at(read_params(check::synthetic), 0.9).slow.empty(), "no tap terms without the records");
    check::fails([] { parse_params(check::read_file(check::synthetic) + "tap_network 0.9 0.03 -2e-6\n", "t"); },
                 "negative tap time constant fails");
    check::fails([] { parse_params(check::read_file(check::synthetic) + "tap_network 0.9 0.7 2e-6\n", "t"); },
                 "tap share beyond 0.5 fails");
    check::fails([] { parse_params(check::read_file(check::synthetic) + "tap_network 0.9 0.03\n", "t"); },
                 "short tap record fails");

    // Start-up record of the taps
    {
        std::string record = "startup_error 0 0.01\nstartup_error 1e-6 0.004\nstartup_error 5e-6 0\n";
        Params started = parse_params(without_startup() + record, "record");
        check::that(started.startup_error.size() == 3, "startup_error points read");
        check::near(started.startup_error[1].time, 1e-6, 1e-18, "startup_error time read");
        check::near(started.startup_error[1].error, 0.004, 1e-15, "startup_error error read");
        check::that(params.startup_error.size() == 2 && params.startup_error[0].error == 0
                        && params.startup_error[1].error == 0,
                    "synthetic startup_error record is flat zero");
        check::fails([] { parse_params(without_startup(), "no record"); }, "missing startup_error fails");
        for (const char* bad : {"startup_error 0 0.01\n",
                                "startup_error 0 0.01\nstartup_error 2e-6 0\nstartup_error 1e-6 0.004\n",
                                "startup_error 0 0.01\nstartup_error 0 0.004\n",
                                "startup_error 0 0.01\nstartup_error 1e-6 4e-3x\n",
                                "startup_error 0 0.01\nstartup_error 1e-6\n",
                                "startup_error 0 0.01\nstartup_error 1e-6 0 0\n",
                                "startup_error -1e-6 0.01\nstartup_error 1e-6 0\n",
                                "startup_error 0 0.01\nstartup_error 1e-6 0.6\n"})
            check::fails([&] { parse_params(without_startup() + bad, "bad record"); },
                         std::string("bad startup_error record fails: ") + bad);
        std::string bare = check::scratch_file("no-record.txt", without_startup());
        check::that(run({"coldstart", "--params", bare}) != 0, "coldstart exits non-zero without startup_error");
    }

    std::string offset = "pump_offset_at 8 0.9\npump_offset 2e-11 9e-15\npump_offset -2e-11 -9e-15\n"
                         "pump_offset 1e-9 4e-13\npump_offset -1e-9 -4e-13\n";
    Params charged = parse_params(check::read_file(check::synthetic) + offset, "offset");
    check::that(charged.offset_charge.size() == 4 && charged.offset_trim == 8, "offset charge read");
    check::near(charged.offset_charge.front().lead, -1e-9, 1e-21, "offset charge sorted by lead");
    check::fails([&] { parse_params(check::read_file(check::synthetic) + offset.substr(offset.find('\n') + 1), "o"); },
                 "offset charge without its trim fails");
    check::fails([] { parse_params(check::read_file(check::synthetic)
                                   + "pump_offset_at 8 0.9\npump_offset 2e-11 9e-15\npump_offset 1e-9 4e-13\n", "o"); },
                 "offset charge of one sign fails");
    check::fails([] { parse_params(check::read_file(check::synthetic)
                                   + "pump_offset_at 8 0.9\npump_offset 2e-11 -9e-15\npump_offset -2e-11 -9e-15\n"
                                   + "pump_offset 1e-9 4e-13\npump_offset -1e-9 -4e-13\n", "o"); },
                 "offset charge against its lead fails");
}
