// ============================================================================
// test_edgecount.cpp  tests of the missing and extra edge count
// ============================================================================
#include "check.hpp"
#include "edgecount.hpp"

#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const double ns = 1e-9;

std::vector<double> clock_edges(int n)
{
    std::vector<double> edges;
    for (int k = 0; k < n; ++k)
        edges.push_back(k * ns);
    return edges;
}

// One output edge 0.2 ns after every divide-th input edge
std::vector<double> divided(int divide, int n)
{
    std::vector<double> edges;
    for (int k = 0; k < n; k += divide)
        edges.push_back(k * ns + 0.2 * ns);
    return edges;
}

struct Pulse {
    double start;
    double width;
};

// A 1.8 V record at 10 ps steps of a 1 GHz clock and an output made of the
// given pulses, each edge a 50 ps ramp; one row is left garbled if asked
std::string record(const std::string& name, const std::vector<Pulse>& pulses, double stop,
                   bool garbled = false)
{
    auto ramp = [](double x) { return std::clamp(x / 50e-12, 0.0, 1.0); };
    std::string text = " time v(in) v(fb)\n";
    char row[96];
    int  steps = static_cast<int>(stop / 10e-12);
    for (int i = 0; i <= steps; ++i) {
        double t     = i * 10e-12;
        double phase = t / ns - static_cast<int>(t / ns);
        double clock = 1.8 * std::min(ramp(phase * ns), ramp((0.5 - phase) * ns + 50e-12));
        double out   = 0.0;
        for (const Pulse& pulse : pulses)
            out = std::max(out, 1.8 * std::min(ramp(t - pulse.start), ramp(pulse.start + pulse.width - t + 50e-12)));
        if (garbled && i == steps / 2)
            std::snprintf(row, sizeof row, " %.8e %.6f nan?\n", t, clock);
        else
            std::snprintf(row, sizeof row, " %.8e %.6f %.6f\n", t, clock, out);
        text += row;
    }
    return check::scratch_file(name, text);
}

std::vector<Pulse> divided_pulses(int divide, int n)
{
    std::vector<Pulse> pulses;
    for (int k = 0; k < n; k += divide)
        pulses.push_back({k * ns + 0.2 * ns, divide / 2 * ns});
    return pulses;
}

check::Result edgecount(const std::string& file, const std::string& divide, const std::string& to,
                        const std::string& cycles = "64")
{
    return check::call({"edgecount", "--file", file, "--clock", "v(in)", "--clock-level", "0.9",
                        "--output", "v(fb)", "--level", "0.9", "--divide", divide, "--from", "0.5e-9",
                        "--to", to, "--cycles", cycles});
}

}  // namespace

void edgecount_tests()
{
    // Known answers: 66 edges by 8 over 528 input edges, judged by 8, 4 and 16
    std::vector<double> clock = clock_edges(600);
    std::vector<double> by8   = divided(8, 600);
    EdgeCount right = count_edges(clock, by8, 8, 0.0, 528 * ns);
    check::that(right.clocks == 528 && right.periods == 65 && right.missing == 0 && right.extra == 0,
                "edgecount: clean divide by 8");
    EdgeCount quarter = count_edges(clock, by8, 4, 0.0, 528 * ns);
    check::that(quarter.missing == 66 && quarter.extra == 0 && quarter.periods == 0,
                "edgecount: divide by 8 judged by 4 misses every other edge");
    EdgeCount sixteenth = count_edges(clock, by8, 16, 0.0, 528 * ns);
    check::that(sixteenth.extra == 33 && sixteenth.missing == 0 && sixteenth.periods == 32,
                "edgecount: divide by 8 judged by 16 has every other edge extra");

    // One edge dropped, one added, a phase slip and a stopped output
    std::vector<double> dropped = by8;
    dropped.erase(dropped.begin() + 30);
    EdgeCount drop = count_edges(clock, dropped, 8, 0.0, 528 * ns);
    check::that(drop.missing == 1 && drop.extra == 0 && drop.periods == 63, "edgecount: one missing edge");
    std::vector<double> added = by8;
    added.insert(added.begin() + 31, 243.5 * ns);
    EdgeCount add = count_edges(clock, added, 8, 0.0, 528 * ns);
    check::that(add.extra == 1 && add.missing == 0 && add.periods == 65, "edgecount: one extra edge");
    std::vector<double> slipped = by8;
    for (std::size_t k = 31; k < slipped.size(); ++k)
        slipped[k] -= 3 * ns;
    EdgeCount slip = count_edges(clock, slipped, 8, 0.0, 528 * ns);
    check::that(slip.extra == 1 && slip.missing == 1, "edgecount: a phase slip is one extra and one missing edge");
    EdgeCount stopped = count_edges(clock, {}, 8, 0.0, 528 * ns);
    check::that(stopped.missing == 65 && stopped.extra == 0, "edgecount: stopped output");
    EdgeCount late = count_edges(clock, std::vector<double>(by8.begin(), by8.begin() + 40), 8, 0.0, 528 * ns);
    check::that(late.missing == 26 && late.periods == 39, "edgecount: output stops after 40 edges");

    check::fails([&] { count_edges(clock, by8, 0, 0.0, 528 * ns); }, "edgecount: zero ratio fails");
    check::fails([&] { count_edges(clock, by8, 8, 700 * ns, 800 * ns); }, "edgecount: no input edges fails");
    check::fails([&] { count_edges(clock, {2 * ns, 1 * ns}, 8, 0.0, 528 * ns); }, "edgecount: unsorted edges fail");

    // Records: by 10 over 70 periods, a missing pulse, a 150 ps glitch
    std::vector<Pulse> by10 = divided_pulses(10, 700);
    std::string clean = record("by10.txt", by10, 702 * ns);
    check::Result ok = edgecount(clean, "10", "700e-9");
    check::that(ok.status == 0 && check::figure(ok.out, "missing_edges") == 0
                && check::figure(ok.out, "extra_edges") == 0 && check::figure(ok.out, "periods") == 68
                && check::figure(ok.out, "input_edges") == 699, "edgecount: record divided by 10");
    check::Result by5 = edgecount(clean, "5", "700e-9");
    check::that(by5.status == 0 && check::figure(by5.out, "missing_edges") == 70,
                "edgecount: record by 10 judged by 5");

    std::vector<Pulse> gap = by10;
    gap.erase(gap.begin() + 20);
    check::Result missing = edgecount(record("gap.txt", gap, 702 * ns), "10", "700e-9");
    check::that(missing.status == 0 && check::figure(missing.out, "missing_edges") == 1
                && check::figure(missing.out, "extra_edges") == 0, "edgecount: record with a missing pulse");

    std::vector<Pulse> glitch = by10;
    glitch.push_back({307.6 * ns, 0.1 * ns});
    std::sort(glitch.begin(), glitch.end(), [](const Pulse& a, const Pulse& b) { return a.start < b.start; });
    check::Result extra = edgecount(record("glitch.txt", glitch, 702 * ns), "10", "700e-9");
    check::that(extra.status == 0 && check::figure(extra.out, "extra_edges") == 1
                && check::figure(extra.out, "missing_edges") == 0, "edgecount: record with a glitch");

    // A record that can't be judged
    check::Result short_record = edgecount(clean, "10", "600e-9");
    check::that(short_record.status != 0 && short_record.out.empty(), "edgecount: 60 periods against 64 fails");
    check::Result past_end = edgecount(clean, "10", "800e-9");
    check::that(past_end.status != 0 && past_end.out.empty(), "edgecount: window past the record fails");
    check::Result garbled = edgecount(record("garbled.txt", by10, 702 * ns, true), "10", "700e-9");
    check::that(garbled.status != 0 && garbled.out.empty(), "edgecount: garbled record fails");
    check::Result absent = edgecount(check::scratch_file("empty.txt", ""), "10", "700e-9");
    check::that(absent.status != 0 && absent.out.empty(), "edgecount: empty record fails");
    check::Result column = check::call({"edgecount", "--file", clean, "--clock", "v(in)", "--clock-level", "0.9",
                                        "--output", "v(fbc)", "--level", "0.9", "--divide", "10",
                                        "--from", "0.5e-9", "--to", "700e-9", "--cycles", "64"});
    check::that(column.status != 0 && column.out.empty(), "edgecount: missing column fails");
}
