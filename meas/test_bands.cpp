// ============================================================================
// test_bands.cpp  tests of band map, pushing and band pick
// ============================================================================
#include "bands.hpp"
#include "check.hpp"

#include <sstream>

namespace {

const Window window{0.2, 1.6};
const std::vector<double> coarse = {0.2, 0.9, 1.6};
const std::vector<double> fine   = {0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6};

// Frequency f_low at the window's low end rising by mhz_per_v
std::vector<Point> line(double f_low, double mhz_per_v, const std::vector<double>& volts)
{
    std::vector<Point> points;
    for (double v : volts)
        points.push_back({v, f_low + mhz_per_v * 1e6 * (v - window.low)});
    return points;
}

// Fine band from the gain of each 0.2 V step
std::vector<Point> steps(double f_low, const std::vector<double>& mhz_per_v)
{
    std::vector<Point> points = {{window.low, f_low}};
    for (double gain : mhz_per_v) {
        const Point& p = points.back();
        points.push_back({p.volts + 0.2, p.hertz + gain * 1e6 * 0.2});
    }
    return points;
}

BandTable parse(const std::string& text)
{
    std::istringstream in(text);
    return parse_band_table(in, "test");
}

PushingTable parse_pushing(const std::string& text)
{
    std::istringstream in(text);
    return parse_pushing_table(in, "test");
}

const std::vector<double> flat   = {300, 100, 110, 120, 110, 100, 300};
const std::vector<double> curved = {300, 120, 150, 180, 150, 120, 300};

}  // namespace

void band_tests()
{
    // Range and overlap, worst pair first and last
    BandTable worst_first = {{0, line(4.300e9, 100, coarse)}, {1, line(4.216e9, 100, coarse)},
                             {2, line(4.160e9, 100, coarse)}, {3, line(4.104e9, 100, fine)}};
    BandTable worst_last  = {{0, line(4.300e9, 100, coarse)}, {1, line(4.244e9, 100, coarse)},
                             {2, line(4.188e9, 100, coarse)}, {3, line(4.104e9, 100, fine)}};
    BandMap first = band_map(worst_first, window);
    BandMap last  = band_map(worst_last, window);
    check::near(first.overlap_min_pct, 40.0, 1e-6, "bandmap: worst overlap first");
    check::near(last.overlap_min_pct, 40.0, 1e-6, "bandmap: worst overlap last");
    check::near(first.fmin, 4.104e9, 1.0, "bandmap: fmin");
    check::near(first.fmax, 4.440e9, 1.0, "bandmap: fmax");

    BandMap downward = band_map({{0, line(4.44e9, -100, coarse)}, {1, line(4.356e9, -100, fine)}}, window);
    check::near(downward.fmin, 4.216e9, 1.0, "bandmap: fmin of falling bands");
    check::near(downward.fmax, 4.440e9, 1.0, "bandmap: fmax of falling bands");
    check::near(downward.overlap_min_pct, 40.0, 1e-6, "bandmap: overlap of falling bands");

    BandTable nested   = {{0, line(4.30e9, 100, coarse)}, {1, line(4.33e9, 50, fine)}};
    BandTable disjoint = {{0, line(4.30e9, 100, coarse)}, {1, line(4.00e9, 100, fine)}};
    check::near(band_map(nested, window).overlap_min_pct, 100.0, 1e-6, "bandmap: share of the smaller band");
    check::near(band_map(disjoint, window).overlap_min_pct, 0.0, 0.0, "bandmap: no overlap is zero");
    check::that(!band_map({{1, line(4.0e9, 100, fine)}}, window).has_pairs, "bandmap: one band has no pair");

    // Gain of fine bands, worst band first and last, coarse band ignored
    BandTable flat_first = {{0, steps(4.0e9, flat)}, {1, steps(3.9e9, curved)}, {2, line(3.8e9, 50, coarse)}};
    BandTable flat_last  = {{0, steps(4.0e9, curved)}, {1, steps(3.9e9, flat)}, {2, line(3.8e9, 50, coarse)}};
    for (const BandTable* table : {&flat_first, &flat_last}) {
        BandMap map = band_map(*table, window);
        check::near(map.kvco_min * 1e-6, 100.0, 1e-6, "bandmap: kvco_min from the flat band");
        check::near(map.kvco_flatness_pct, 20.0, 1e-6, "bandmap: flatness from the curved band");
    }
    BandMap falling = band_map({{0, steps(4.0e9, {-300, -100, -110, -120, -110, -100, -300})}}, window);
    check::near(falling.kvco_min * 1e-6, 100.0, 1e-6, "bandmap: falling band gain as magnitude");
    check::near(falling.kvco_flatness_pct, 100.0 * 20 / 220, 1e-6, "bandmap: falling band flatness");

    // Incomplete maps
    check::fails([] { band_map({{0, line(4.0e9, 100, coarse)}}, window); }, "bandmap: no fine band fails");
    check::fails([] { band_map({{0, line(4.0e9, 100, fine)}, {1, line(4.0e9, 100, {0.0, 0.9, 2.0})}}, window); },
                 "bandmap: one point in the window fails");
    check::fails([] { band_map({{0, line(4.0e9, 100, fine)}, {1, line(4.0e9, 100, {0.2, 0.9, 1.5})}}, window); },
                 "bandmap: missing window end fails");

    // Pushing over bands and control voltages, worst point first and last
    PushingTable push_first = parse_pushing("0 0.45 1.85 4.2955e9\n0 0.45 1.75 4.300e9\n"
                                            "0 0.90 1.75 4.300e9\n0 0.90 1.85 4.302e9\n"
                                            "8 1.35 1.75 4.000e9\n8 1.35 1.85 4.003e9\n");
    PushingTable push_last  = parse_pushing("0 0.45 1.75 4.300e9\n0 0.45 1.85 4.303e9\n"
                                            "8 0.90 1.75 4.000e9\n8 0.90 1.85 4.002e9\n"
                                            "8 1.35 1.85 3.9955e9\n8 1.35 1.75 4.000e9\n");
    Pushing first_push = worst_pushing(push_first);
    Pushing last_push  = worst_pushing(push_last);
    check::near(first_push.slope * 1e-6, -45.0, 1e-6, "pushing: falling worst point first keeps its sign");
    check::that(first_push.band == 0 && first_push.vtune == 0.45, "pushing: place of the worst point first");
    check::near(last_push.slope * 1e-6, -45.0, 1e-6, "pushing: falling worst point last keeps its sign");
    check::that(last_push.band == 8 && last_push.vtune == 1.35, "pushing: place of the worst point last");
    std::vector<Pushing> each = pushing_points(push_first);
    check::that(each.size() == 3, "pushing: one slope a band and control voltage");
    check::near(each[1].slope * 1e-6, 20.0, 1e-6, "pushing: rising point");
    PushingTable rising = parse_pushing("3 0.6 1.75 4.1e9\n3 0.6 1.85 4.106e9\n3 1.2 1.75 4.2e9\n3 1.2 1.85 4.199e9\n");
    check::near(worst_pushing(rising).slope * 1e-6, 60.0, 1e-6, "pushing: rising worst beats a falling point");
    check::fails([] { worst_pushing(parse_pushing("0 0.9 1.75 4.3e9\n0 0.9 1.85 4.3e9\n8 0.9 1.75 4.0e9\n")); },
                 "pushing: one supply fails");
    check::fails([] { worst_pushing(parse_pushing("0 0.9 1.75 4.3e9\n0 0.9 1.8 4.3e9\n0 0.9 1.85 4.3e9\n")); },
                 "pushing: three supplies fail");
    check::fails([] { parse_pushing("0 1.75 4.3e9\n0 1.85 4.304e9\n"); }, "pushing: rows without vtune fail");
    check::fails([] { parse_pushing("0 0.9 1.75 4.3e9\n0 0.9 1.75 4.31e9\n"); }, "pushing: repeated supply fails");
    check::fails([] { parse_pushing("0 0.9 1.75 4.3e9\n0 0.9 1.85 nan\n"); }, "pushing: garbled frequency fails");
    check::fails([] { parse_pushing("# none\n"); }, "pushing: empty table fails");
    check::fails([] { read_pushing_table("tests/cases/meas/absent.txt"); }, "pushing: missing file fails");

    // Band pick, nearest band first and last
    BandPick low  = pick_band({{7, line(3.950e9, 100, coarse)}, {8, line(3.860e9, 140, coarse)}}, 4.0e9, window);
    BandPick high = pick_band({{7, line(3.960e9, 100, coarse)}, {8, line(3.874e9, 140, coarse)}}, 4.0e9, window);
    check::that(low.band == 7, "pickband: nearest band first");
    check::near(low.vtune, 0.7, 1e-9, "pickband: vtune of band 7");
    check::near(low.kvco * 1e-6, 100.0, 1e-6, "pickband: kvco of band 7");
    check::that(high.band == 8, "pickband: nearest band last");
    check::near(high.vtune, 1.1, 1e-9, "pickband: vtune of band 8");
    check::near(high.kvco * 1e-6, 140.0, 1e-6, "pickband: kvco of band 8");

    BandPick down = pick_band({{3, line(4.1e9, -100, coarse)}}, 4.0e9, window);
    check::near(down.vtune, 1.2, 1e-9, "pickband: falling band vtune");
    check::near(down.kvco * 1e-6, -100.0, 1e-6, "pickband: falling band keeps its sign");

    check::fails([] { pick_band({{0, line(3.95e9, 100, coarse)}}, 4.5e9, window); }, "pickband: unreachable target fails");
    check::fails([] { pick_band({{0, line(3.84e9, 100, {0.0, 0.9, 2.0})}}, 4.0e9, window); },
                 "pickband: crossing outside the window fails");

    // Table reader
    BandTable read = read_band_table("tests/cases/meas/band_map.txt");
    check::that(read.size() == 3 && read[1].size() == 8, "table: case file read");
    check::near(read[0].back().hertz, 4.44e9, 0.0, "table: trailing comment ignored");
    check::fails([] { parse("1 0.5 4e9x\n"); }, "table: garbled number fails");
    check::fails([] { parse("1 0.5\n"); }, "table: short row fails");
    check::fails([] { parse("1.5 0.5 4e9\n"); }, "table: fractional band fails");
    check::fails([] { parse("1 0.5 4e9\n1 0.5 4.1e9\n"); }, "table: repeated voltage fails");
    check::fails([] { parse("# nothing\n\n"); }, "table: empty table fails");
    check::fails([] { read_band_table("tests/cases/meas/absent.txt"); }, "table: missing file fails");
}
