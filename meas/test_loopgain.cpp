// ============================================================================
// test_loopgain.cpp  tests of the open-loop crossover
// ============================================================================
#include "check.hpp"
#include "cli.hpp"
#include "loopgain.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <sstream>

namespace {

const double pi = 3.14159265358979323846;

using Impedance = std::function<std::complex<double>(double)>;

struct Table {
    std::vector<double>               freq;
    std::vector<std::complex<double>> z;
};

// 40 points a decade from 10 kHz to 1 GHz, as an .ac sweep gives them
Table table(const Impedance& impedance)
{
    Table t;
    for (int k = 0; k <= 200; ++k) {
        double f = 1e4 * std::pow(10.0, k / 40.0);
        t.freq.push_back(f);
        t.z.push_back(impedance(f));
    }
    return t;
}

std::string table_text(const Table& t)
{
    std::string text = " frequency         zr                zi               \n";
    char row[96];
    for (std::size_t k = 0; k < t.freq.size(); ++k) {
        std::snprintf(row, sizeof row, " %.10e  %.10e  %.10e\n", t.freq[k], t.z[k].real(), t.z[k].imag());
        text += row;
    }
    return text;
}

using check::Result;
using check::call;
using check::figure;

}  // namespace

void loopgain_tests()
{
    // Second-order loop by hand: Z = R + 1/(sC) with w_c R C = 3 at 3 MHz.
    // |L| = 1 there gives I_CP K_VCO / N = 3 w_c / (R sqrt(10)), and the
    // margin is atan(3) = 71.565 deg.
    const double r = 10e3;
    const double wc = 2 * pi * 3e6;
    const double c = 3 / (wc * r);
    const double icp = 500e-6;
    const double divide = 32;
    const double kvco = 3 * wc * divide / (r * std::sqrt(10.0) * icp);
    Table second = table([&](double f) { return std::complex<double>(r, -1 / (2 * pi * f * c)); });

    Crossover found = crossover(second.freq, second.z, {kvco, icp, divide, 0});
    check::near(found.frequency, 3e6, 3e3, "loopgain: second-order crossover within 0.1 %");
    check::near(found.margin_deg, 71.5651, 0.05, "loopgain: second-order margin atan(3)");

    // 4 ns of delay takes 360 f_c delay = 4.32 deg off the margin and leaves f_c
    found = crossover(second.freq, second.z, {kvco, icp, divide, 4e-9});
    check::near(found.frequency, 3e6, 3e3, "loopgain: delay leaves the crossover");
    check::near(found.margin_deg, 71.5651 - 4.32, 0.05, "loopgain: delay lowers the margin");

    // Resistor alone: f_c = I_CP K_VCO R / (2 pi N) and a margin of 90 deg
    Table flat = table([&](double) { return std::complex<double>(r, 0); });
    found = crossover(flat.freq, flat.z, {140e6, 700e-6, divide, 0});
    check::near(found.frequency, 700e-6 * 140e6 * r / (2 * pi * divide), 1e3, "loopgain: integrator crossover");
    check::near(found.margin_deg, 90, 1e-6, "loopgain: integrator margin");
    Crossover doubled = crossover(flat.freq, flat.z, {140e6, 1400e-6, divide, 0});
    check::near(doubled.frequency / found.frequency, 2, 1e-3, "loopgain: twice the pump, twice the crossover");

    // Inputs out of range
    LoopGain good{kvco, icp, divide, 0};
    check::fails([&] { crossover(second.freq, second.z, {-kvco, icp, divide, 0}); }, "loopgain: negative K_VCO fails");
    check::fails([&] { crossover(second.freq, second.z, {kvco, 0, divide, 0}); }, "loopgain: zero pump fails");
    check::fails([&] { crossover(second.freq, second.z, {kvco, icp, 0, 0}); }, "loopgain: zero divide fails");
    check::fails([&] { crossover(second.freq, second.z, {kvco, icp, divide, -1e-9}); }, "loopgain: negative delay fails");
    check::fails([&] { crossover(second.freq, second.z, {kvco, icp * 1e-6, divide, 0}); },
                 "loopgain: gain below unity at the first point fails");
    check::fails([&] { crossover(second.freq, second.z, {kvco, icp * 1e4, divide, 0}); },
                 "loopgain: gain above unity at the last point fails");
    Table back = second;
    std::swap(back.freq[50], back.freq[51]);
    check::fails([&] { crossover(back.freq, back.z, good); }, "loopgain: falling frequency fails");
    Table hole = second;
    hole.z[80] = {std::nan(""), 0};
    check::fails([&] { crossover(hole.freq, hole.z, good); }, "loopgain: not-a-number impedance fails");
    check::fails([&] { crossover({1e6}, {{r, 0}}, good); }, "loopgain: one point fails");
    check::fails([&] { crossover(second.freq, {second.z.begin(), second.z.end() - 1}, good); },
                 "loopgain: tables of unequal length fail");

    // Command line on the second-order table with delay
    std::string file = check::scratch_file("loopgain.txt", table_text(second));
    char kvco_text[32];
    std::snprintf(kvco_text, sizeof kvco_text, "%.12e", kvco);
    std::vector<std::string> args = {"loopgain", "--file", file, "--real", "zr", "--imag", "zi", "--kvco", kvco_text,
                                     "--icp", "500e-6", "--divide", "32", "--delay", "4e-9"};
    Result result = call(args);
    check::that(result.status == 0, "loopgain cli: table accepted");
    check::near(figure(result.out, "crossover_mhz"), 3.0, 3e-3, "loopgain cli: crossover in MHz");
    check::near(figure(result.out, "phase_margin_deg"), 71.5651 - 4.32, 0.05, "loopgain cli: margin");

    // Garbled, short and missing inputs
    std::string garbled = table_text(second);
    garbled.replace(garbled.find('\n', 300) + 1, 4, " 1.x");
    std::string short_table = table_text(second).substr(0, table_text(second).find('\n', 80) + 1);
    std::vector<std::pair<std::string, std::vector<std::string>>> bad = {
        {"garbled file", {"--file", check::scratch_file("loopgain_garbled.txt", garbled)}},
        {"one-row file", {"--file", check::scratch_file("loopgain_short.txt", short_table)}},
        {"missing file", {"--file", "tests/cases/meas/absent.txt"}},
        {"missing column", {"--file", file, "--imag", "zx"}},
        {"missing K_VCO", {"--file", file, "--kvco", ""}},
    };
    for (auto& [what, changes] : bad) {
        std::vector<std::string> changed = args;
        for (std::size_t k = 0; k + 1 < changes.size(); k += 2)
            for (std::size_t i = 1; i + 1 < changed.size(); i += 2)
                if (changed[i] == changes[k])
                    changed[i + 1] = changes[k + 1];
        Result failed = call(changed);
        check::that(failed.status != 0 && failed.out.empty() && !failed.err.empty(),
                    "loopgain cli: " + what + " fails with a message");
    }
    std::vector<std::string> no_delay(args.begin(), args.end() - 2);
    Result missing = call(no_delay);
    check::that(missing.status != 0 && !missing.err.empty(), "loopgain cli: missing --delay fails");
}
