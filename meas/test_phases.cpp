// ============================================================================
// test_phases.cpp  tests of quadrature spacing, duty cycle and delay
// ============================================================================
#include "check.hpp"
#include "cli.hpp"
#include "crossing.hpp"
#include "phases.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <random>
#include <sstream>

namespace {

const double pi     = 3.14159265358979323846;
const double period = 500e-12;

// ----------------------------------------------------------------------------
// Synthetic phases
// ----------------------------------------------------------------------------
// Four 2.0 GHz sines between 0 and 1.8 V, phase k rising through 0.9 V at
// offsets[k] degrees, sampled with irregular steps of 2 to 8 ps.
struct Record {
    std::vector<double>              time;
    std::array<std::vector<double>, 4> value;
};

Record four_phases(const std::array<double, 4>& offsets, double stop = 15e-9)
{
    std::mt19937 random(11);
    std::uniform_real_distribution<double> step(2e-12, 8e-12);
    Record record;
    for (double t = 0.0; t <= stop; t += step(random)) {
        record.time.push_back(t);
        for (int k = 0; k < 4; ++k)
            record.value[k].push_back(0.9 + 0.9 * std::sin(2 * pi * (t / period - offsets[k] / 360.0)));
    }
    return record;
}

std::array<std::vector<double>, 4> rising_edges(const Record& record, double from = 1e-9)
{
    std::array<std::vector<double>, 4> edges;
    for (int k = 0; k < 4; ++k)
        edges[k] = crossings(record.time, record.value[k], 0.9, Edge::rise, from);
    return edges;
}

std::array<double, 4> offsets_from(const std::array<double, 4>& spacings)
{
    return {0.0, spacings[0], spacings[0] + spacings[1], spacings[0] + spacings[1] + spacings[2]};
}

std::string record_text(const Record& record, const std::string& heading)
{
    std::string text = heading;
    char row[160];
    for (std::size_t i = 0; i < record.time.size(); ++i) {
        std::snprintf(row, sizeof row, " %.9e %.8e %.8e %.8e %.8e\n", record.time[i], record.value[0][i],
                      record.value[1][i], record.value[2][i], record.value[3][i]);
        text += row;
    }
    return text;
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------
struct Result {
    int         status;
    std::string out;
};

Result call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    return {status, out.str()};
}

double figure(const Result& result, const std::string& name)
{
    std::istringstream in(result.out);
    for (std::string line; std::getline(in, line);)
        if (line.compare(0, name.size() + 3, name + " = ") == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::numeric_limits<double>::quiet_NaN();
}

std::vector<std::string> phases_args(const std::string& file, const std::string& names)
{
    return {"phases", "--file", file, "--phases", names, "--level", "0.9", "--period", "500e-12",
            "--from", "1e-9", "--cycles", "20"};
}

}  // namespace

void phase_tests()
{
    // Known spacings, the worst one third
    std::array<double, 4> spacings = {91.0, 87.5, 94.25, 87.25};
    QuadratureSpacing known = quadrature_spacing(rising_edges(four_phases(offsets_from(spacings))), period, 20);
    for (int k = 0; k < 4; ++k)
        check::near(known.spacing_deg[k], spacings[k], 0.01, "phases: spacing " + std::to_string(k));
    check::near(known.error_deg, 4.25, 0.01, "phases: error of known spacings");
    check::that(known.cycles >= 20 && known.cycles <= 28, "phases: cycles counted");

    // Exact quadrature
    QuadratureSpacing exact = quadrature_spacing(rising_edges(four_phases({0, 90, 180, 270})), period, 20);
    check::near(exact.error_deg, 0.0, 0.01, "phases: exact quadrature");

    // The worst is picked whichever pair holds it and whatever its sign
    std::array<double, 4> late_first  = {93.0, 86.0, 91.0, 90.0};
    std::array<double, 4> early_first = {90.0, 91.0, 86.0, 93.0};
    std::array<double, 4> wide_last   = {89.0, 88.5, 87.5, 95.0};
    check::near(quadrature_spacing(rising_edges(four_phases(offsets_from(late_first))), period, 20).error_deg,
                4.0, 0.01, "phases: narrow pair after a wide one");
    check::near(quadrature_spacing(rising_edges(four_phases(offsets_from(early_first))), period, 20).error_deg,
                4.0, 0.01, "phases: narrow pair before a wide one");
    check::near(quadrature_spacing(rising_edges(four_phases(offsets_from(wide_last))), period, 20).error_deg,
                5.0, 0.01, "phases: wide pair last");

    // Swapped phases must fail the row by far
    QuadratureSpacing swap_i = quadrature_spacing(rising_edges(four_phases({180, 90, 0, 270})), period, 20);
    check::near(swap_i.error_deg, 180.0, 0.01, "phases: I and Ib swapped");
    QuadratureSpacing swap_iq = quadrature_spacing(rising_edges(four_phases({90, 0, 180, 270})), period, 20);
    check::near(swap_iq.spacing_deg[0], 270.0, 0.01, "phases: I and Q swapped, I->Q");
    check::near(swap_iq.error_deg, 180.0, 0.01, "phases: I and Q swapped");

    // Wrong period or too few cycles
    Record plain = four_phases({0, 90, 180, 270});
    check::fails([&] { quadrature_spacing(rising_edges(plain), 2 * period, 20); }, "phases: twice the period");
    check::fails([&] { quadrature_spacing(rising_edges(plain), period / 2, 20); }, "phases: half the period");
    check::fails([&] { quadrature_spacing(rising_edges(plain, 12e-9), period, 20); }, "phases: too few cycles");
    std::array<std::vector<double>, 4> dropped = rising_edges(plain);
    dropped[2].erase(dropped[2].begin() + 10);
    check::fails([&] { quadrature_spacing(dropped, period, 20); }, "phases: a lost edge");

    // Duty cycle of a square wave with 40 % high time, and its inverse
    std::vector<double> rise, fall;
    for (int k = 0; k < 30; ++k) {
        rise.push_back(1e-9 + k * period);
        fall.push_back(1e-9 + k * period + 0.4 * period);
    }
    check::near(duty_cycle(rise, fall, period, 20), 0.40, 1e-9, "duty: 40 percent");
    std::vector<double> late_fall(fall.begin(), fall.end());
    late_fall.insert(late_fall.begin(), 1e-9 - 0.6 * period);
    check::near(duty_cycle(late_fall, rise, period, 20), 0.60, 1e-9, "duty: 60 percent, inverted");

    // Delay between two edge trains, both orders
    std::vector<double> later;
    for (double t : rise)
        later.push_back(t + 180e-12);
    check::near(mean_lag(rise, later, period).mean, 180e-12, 1e-18, "delay: 180 ps");
    check::near(mean_lag(later, rise, period).mean, 320e-12, 1e-18, "delay: 320 ps the other way");
    check::fails([&] { mean_lag(rise, {}, period); }, "delay: no second edges");

    // Command line on a written record
    std::string heading = " time v(ph0) v(ph1) v(ph2) v(ph3)\n";
    std::string file = check::scratch_file("phases.txt", record_text(four_phases(offsets_from(spacings)), heading));
    Result good = call(phases_args(file, "ph0,ph1,ph2,ph3"));
    check::that(good.status == 0, "phases cli: runs");
    check::near(figure(good, "error_deg"), 4.25, 0.01, "phases cli: error_deg");
    check::near(figure(good, "spacing_ibqb_deg"), 94.25, 0.01, "phases cli: spacing_ibqb_deg");
    check::near(figure(good, "duty_q_pct"), 50.0, 0.05, "phases cli: duty of a sine");

    // The differential form, I = ph0 - ph2 and so on
    std::vector<std::string> differential = phases_args(file, "ph0,ph1,ph2,ph3");
    differential.insert(differential.end(), {"--minus", "ph2,ph3,ph0,ph1"});
    differential[6] = "0";
    Result paired = call(differential);
    check::that(paired.status == 0, "phases cli: differential runs");
    // a difference of sines at a and b rises through zero at (a + b) / 2 - 90 degrees
    std::array<double, 4> offsets = offsets_from(spacings);
    check::near(figure(paired, "spacing_iq_deg"), (offsets[1] + offsets[3] - offsets[0] - offsets[2]) / 2, 0.01,
                "phases cli: differential I->Q");

    Result delay = call({"delay", "--file", file, "--input", "ph0", "--input-level", "0.9", "--edge", "rise",
                         "--output", "ph1", "--level", "0.9", "--period", "500e-12", "--from", "1e-9",
                         "--cycles", "20"});
    check::near(figure(delay, "delay_ps"), 91.0 / 360 * 500, 0.02, "delay cli: I to Q");

    // Missing, garbled and short records
    check::that(call(phases_args(file, "ph0,ph1,ph2,ph9")).status != 0, "phases cli: missing column fails");
    check::that(call(phases_args(file, "ph0,ph1,ph2")).status != 0, "phases cli: three phases fail");
    check::that(call(phases_args(file + ".none", "ph0,ph1,ph2,ph3")).status != 0, "phases cli: missing file fails");
    std::string text = record_text(four_phases({0, 90, 180, 270}), heading);
    std::string garbled = text;
    garbled.replace(garbled.find('\n', garbled.size() / 2) + 1, 3, "x.x");
    check::that(call(phases_args(check::scratch_file("garbled.txt", garbled), "ph0,ph1,ph2,ph3")).status != 0,
                "phases cli: garbled row fails");
    std::string cut = text.substr(0, text.size() / 2);
    cut = cut.substr(0, cut.rfind('\n') + 1);
    check::that(call(phases_args(check::scratch_file("short.txt", cut), "ph0,ph1,ph2,ph3")).status != 0,
                "phases cli: short record fails");
    check::that(call(phases_args(check::scratch_file("empty.txt", heading), "ph0,ph1,ph2,ph3")).status != 0,
                "phases cli: empty record fails");
}
