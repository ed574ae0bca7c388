// ============================================================================
// test_analysis.cpp  tests of the linearised loop figures
// ============================================================================
#include "analysis.hpp"
#include "check.hpp"
#include "pump.hpp"
#include "cli.hpp"
#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>

using namespace loopsim;

namespace {

const double pi = 3.14159265358979323846;

// Type-II second-order loop, L = wn^2 (1 + 2 zeta s / wn) / s^2
void second_order(double natural_hz, double damping)
{
    double wn = 2 * pi * natural_hz;
    LoopFigures figures = loop_figures([&](double f) {
        std::complex<double> s(0, 2 * pi * f);
        return wn * wn * (1.0 + 2 * damping * s / wn) / (s * s);
    });

    double z2 = damping * damping;
    double unity = natural_hz * std::sqrt(2 * z2 + std::sqrt(4 * z2 * z2 + 1));
    double margin = std::atan(2 * damping * unity / natural_hz) * 180 / pi;
    double closed = natural_hz * std::sqrt(1 + 2 * z2 + std::sqrt(std::pow(1 + 2 * z2, 2) + 1));
    std::string name = " at zeta " + std::to_string(damping);
    check::near(figures.unity_hz, unity, 1e-6 * unity, "unity-gain frequency" + name);
    check::near(figures.margin_deg, margin, 1e-4, "phase margin" + name);
    check::near(figures.closed_3db_hz, closed, 1e-6 * closed, "closed-loop -3 dB" + name);
}

std::map<std::string, double> figures_of(const std::string& text)
{
    std::map<std::string, double> figures;
    std::istringstream in(text);
    std::string name, equals;
    double value;
    while (in >> name >> equals >> value)
        figures[name] = value;
    return figures;
}

// Band gain scaled by factor, then analysed through the command line
std::map<std::string, double> analysed_with_gain(int band, double factor, const std::string& report)
{
    std::string text = check::read_file(check::synthetic);
    std::istringstream in(text);
    std::ostringstream out;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string key;
        int at_band;
        double volts, freq;
        if (words >> key >> at_band >> volts >> freq && key == "tuning" && at_band == band) {
            double mid = 4.0e9 * (1 + 0.0107 * (7.5 - band));
            char edited[120];
            std::snprintf(edited, sizeof edited, "tuning %d %.3f %.6e", band, volts,
                          mid + factor * 140e6 * (volts - 0.9));
            out << edited << "\n";
        } else {
            out << line << "\n";
        }
    }
    std::string path = check::scratch_file("gain.txt", out.str());
    std::ostringstream printed, err;
    if (run_command({"analyse", "--params", path, "--report", report}, printed, err) != 0)
        throw std::runtime_error("analyse failed: " + err.str());
    return figures_of(printed.str());
}

}  // namespace

void analysis_tests()
{
    second_order(1e6, 0.7);
    second_order(0.5e6, 1.5);
    second_order(2e6, 0.4);

    // Gain and bandwidth with a doubled pump must be about twice
    auto twice = loop_figures([](double f) {
        std::complex<double> s(0, 2 * pi * f);
        return 2.0 * 4e13 * (1.0 + s / 2e6) / (s * s * (1.0 + s / 1e8));
    });
    auto once = loop_figures([](double f) {
        std::complex<double> s(0, 2 * pi * f);
        return 4e13 * (1.0 + s / 2e6) / (s * s * (1.0 + s / 1e8));
    });
    check::that(twice.unity_hz > 1.6 * once.unity_hz, "doubled gain moves the crossover up");

    // Lag factor: phase dip of asin((1 - a) / (1 + a)) at 1 / (2 pi tau sqrt(a))
    for (double a : {0.3, 0.7}) {
        TuningLag lag{a, 40e-9, {}};
        double deepest = 0;
        double at = 0;
        for (double f = 1e4; f < 1e9; f *= 1.0005) {
            double phase = std::arg(lag_factor(lag, std::complex<double>(0, 2 * pi * f)));
            if (phase < deepest) {
                deepest = phase;
                at = f;
            }
        }
        std::string name = " at a " + std::to_string(a);
        check::near(-deepest, std::asin((1 - a) / (1 + a)), 1e-6, "lag factor's deepest phase" + name);
        check::near(at, 1 / (2 * pi * lag.tau * std::sqrt(a)), 1e-3 * at, "lag factor's dip frequency" + name);
        check::near(std::abs(lag_factor(lag, std::complex<double>(0, 2 * pi * 1e3))), 1, 1e-6, "lag factor at DC" + name);
        check::near(std::abs(lag_factor(lag, std::complex<double>(0, 2 * pi * 1e11))), a, 1e-3, "lag factor at HF" + name);
    }

    // Slow tap terms: the gain falls by the share between the two time constants
    {
        TuningLag lag{1.0, 0.0, {{0.04, 2e-6}, {-0.01, 5e-9}}};
        auto at = [&](double f) { return lag_factor(lag, std::complex<double>(0, 2 * pi * f)); };
        check::near(std::abs(at(1e2)), 1, 1e-3, "tap terms leave DC alone");
        check::near(std::abs(at(3e6)), 0.96, 3e-3, "tap terms take their share in the loop band");
        check::near(std::abs(at(1e11)), 0.97, 1e-3, "tap terms at HF");
        check::near(effective_vtune(lag, 1.0, 0.0, {0.9, 0.95}), 1.0 - 0.04 * 0.1 + 0.01 * 0.05, 1e-12,
                    "effective vtune from the lagged tap states");
        check::fails([&] { effective_vtune(lag, 1.0, 0.0, {0.9}); }, "one lagged state short fails");
    }

    // Charge against offset: a pump that delivers 90 % at 1 ns and all at 20 ps
    {
        Params charged = read_params(check::synthetic);
        Pump plain(charged);
        PumpCurrents at = plain.currents(8, 0.9);
        charged.offset_trim = 8;
        charged.offset_vctrl = 0.9;
        charged.offset_charge = {{-1e-9, -0.9e-9 * at.down}, {-2e-11, -2e-11 * at.down},
                                 {2e-11, 2e-11 * at.up}, {1e-9, 0.9e-9 * at.up}};
        Pump pump(charged);
        check::near(pump.offset_correction(8, 0.9, 1e-9), -0.1e-9 * at.up, 1e-20, "offset correction ahead");
        check::near(pump.offset_correction(8, 0.9, -1e-9), 0.1e-9 * at.down, 1e-20, "offset correction behind");
        check::near(pump.offset_correction(8, 0.9, 5e-12), 0, 1e-20, "no correction below the smallest lead");
        check::near(pump.offset_correction(8, 0.9, 2e-9), -0.2e-9 * at.up, 1e-20, "ratio held past the last lead");
        check::near(pump.small_signal_ratio(), 1, 1e-9, "small-signal slope from the small leads only");
        check::near(plain.offset_correction(8, 0.9, 1e-9), 0, 0, "no correction without the table");
        charged.offset_charge[1].charge *= 0.5;
        charged.offset_charge[2].charge *= 0.5;
        check::near(Pump(charged).small_signal_ratio(), 0.5, 1e-9, "halved small-lead charge halves the slope");
    }

    // Half-count and band pick
    Params params = read_params(check::synthetic);
    check::that(half_count(params, 160, 4.0e9) == 320, "4.0 GHz holds 320 half-counts in 160 clk");
    check::that(half_count(params, 160, 2.0e9) == 160, "2.0 GHz holds 160 half-counts");
    LogicTables tables;
    for (int band = 0; band < 16; ++band)
        tables.typical_count[band] = 350 - 4 * band;
    check::that(table_band(tables, 340) == 2 || table_band(tables, 340) == 3, "nearest typical count");
    check::that(table_band(tables, 340) == 2, "a tie goes to the lower band");
    check::that(table_band(tables, 339) == 3, "nearer band above the tie");

    // Synthetic corner by hand: 140 MHz/V and 470 uA give about 2.9 MHz
    std::string report = check::scratch_file("report.txt", "");
    auto plain = analysed_with_gain(7, 1.0, report);
    check::near(plain["bw_min_mhz"], 2.913, 0.01, "synthetic corner bandwidth");
    check::near(plain["bw_min_mhz"], plain["bw_max_mhz"], 1e-3, "equal bands give equal bandwidths");
    check::that(plain["pm_min_deg"] > 50 && plain["pm_min_deg"] < 62, "synthetic corner phase margin");
    check::that(plain["bw3db_min_mhz"] > 1.4 * plain["bw_min_mhz"], "closed-loop -3 dB above the crossover");
    std::istringstream lines(check::read_file(report));
    int judged = 0;
    int targets = 0;
    for (std::string line; std::getline(lines, line);) {
        judged += line.rfind("band ", 0) == 0;
        targets += line.find("freq_ghz 4.00000") != std::string::npos;
    }
    check::that(judged == 16 + 4 + 2, "report holds 16 mid points, 4 lock-window points and 2 target points");
    check::that(targets == 2, "both reaching bands judged at 4.0 GHz");

    // Tuning that lags vtune lowers the crossover and the margin
    Params lagging = read_params(check::synthetic);
    LogicTables flat;
    flat.search_window = 160;
    for (int band = 0; band < 16; ++band)
        flat.typical_count[band] = half_count(lagging, 160, lagging.tuning[band][2].freq);
    flat.trim_entry.fill(8);
    Analysis steady = analyse(lagging, flat);
    lagging.dynamics.clear();
    lagging.dynamics.push_back({0.9, 0.7, 50e-9});
    Analysis lagged = analyse(lagging, flat);
    const JudgedPoint& before = steady.points.front();
    const JudgedPoint& after = lagged.points.front();
    double dip = std::asin(0.3 / 1.7) * 180 / pi;
    double drop = before.figures.margin_deg - after.figures.margin_deg;
    check::that(drop > 0.5 * dip && drop < dip, "margin falls by less than the lag's deepest phase");
    double ratio = after.figures.unity_hz / before.figures.unity_hz;
    check::that(ratio > 0.7 && ratio < 0.97, "crossover falls with the high-frequency gain");

    // The worst is found wherever the odd band sits
    for (int band : {2, 12}) {
        auto fast = analysed_with_gain(band, 1.6, report);
        auto slow = analysed_with_gain(band, 0.6, report);
        std::string name = " with band " + std::to_string(band) + " changed";
        check::that(fast["bw_max_mhz"] > 1.3 * plain["bw_max_mhz"], "bw_max finds the steep band" + name);
        check::near(fast["bw_min_mhz"], plain["bw_min_mhz"], 1e-3, "bw_min keeps the others" + name);
        check::that(slow["bw_min_mhz"] < 0.8 * plain["bw_min_mhz"], "bw_min finds the shallow band" + name);
        check::that(fast["pm_min_deg"] != plain["pm_min_deg"], "pm_min follows the changed band" + name);
    }
}
