// ============================================================================
// test_crossing.cpp  tests of edges, frequency and phase error
// ============================================================================
#include "check.hpp"
#include "crossing.hpp"

#include <cmath>
#include <random>

namespace {

const double pi = 3.14159265358979323846;

struct Sine {
    std::vector<double> time;
    std::vector<double> value;
};

// Steps between 2 and 8 ps with a fixed seed, so the edges never sit on a grid
Sine irregular_sine(double hertz, double phase, double offset, double amplitude, double stop)
{
    std::mt19937 random(7);
    std::uniform_real_distribution<double> step(2e-12, 8e-12);
    Sine sine;
    for (double t = 0.0; t <= stop; t += step(random)) {
        sine.time.push_back(t);
        sine.value.push_back(offset + amplitude * std::sin(2 * pi * hertz * t + phase));
    }
    return sine;
}

std::vector<double> edges_at(double first, double period, int n)
{
    std::vector<double> edges;
    for (int k = 0; k < n; ++k)
        edges.push_back(first + k * period);
    return edges;
}

std::vector<double> lagging(const std::vector<double>& reference, const std::vector<double>& offsets)
{
    std::vector<double> feedback;
    for (std::size_t k = 0; k < offsets.size(); ++k)
        feedback.push_back(reference[k] + offsets[k]);
    return feedback;
}

}  // namespace

void crossing_tests()
{
    // 4.0 GHz sine, rising through 0.9 V at T/6 + kT
    double period = 250e-12;
    Sine   sine   = irregular_sine(4.0e9, -pi / 3, 0.9, 0.4, 5e-9);

    std::vector<double> rising  = crossings(sine.time, sine.value, 0.9, Edge::rise);
    std::vector<double> falling = crossings(sine.time, sine.value, 0.9, Edge::fall);
    check::near(frequency(rising) / 4.0e9, 1.0, 1e-4, "freq: 4.0 GHz irregular sine");
    check::near(rising.front(), period / 6, 0.05e-12, "edges: first rise at T/6");
    check::near(falling.front() - rising.front(), period / 2, 0.05e-12, "edges: fall half a period after rise");
    check::that(rising.size() == 20, "edges: 20 rises in 5 ns");

    std::vector<double> window = crossings(sine.time, sine.value, 0.9, Edge::rise, 0.25e-9, 1.2e-9);
    check::that(window.size() == 4, "edges: 4 rises between 0.25 and 1.2 ns");
    check::near(window.front(), period + period / 6, 0.05e-12, "edges: window starts at its first rise");

    // A level above the middle moves rise later and fall earlier
    double shift = std::asin(0.2 / 0.4) / (2 * pi * 4.0e9);
    check::near(crossings(sine.time, sine.value, 1.1, Edge::rise).front(), period / 6 + shift, 0.2e-12,
                "edges: rise at 1.1 V");
    check::near(crossings(sine.time, sine.value, 1.1, Edge::fall).front(), period * 2 / 3 - shift, 0.2e-12,
                "edges: fall at 1.1 V");

    // Touching the level gives a pair of edges
    std::vector<double> time  = {0, 1, 2, 3};
    std::vector<double> touch = {0, 1, 0, 0};
    check::that(crossings(time, touch, 1.0, Edge::rise).size() == 1, "edges: touch gives one rise");
    check::that(crossings(time, touch, 1.0, Edge::fall).size() == 1, "edges: touch gives one fall");

    check::fails([] { frequency({1e-9, 2e-9}); }, "freq: two edges fail");

    // Phase error, feedback lagging by 30 ps after a 1 ns start
    std::vector<double> reference = edges_at(0.0, 8e-9, 10);
    std::vector<double> offsets(10, 30e-12);
    offsets[0] = 1e-9;
    PhaseError lag = phase_error(reference, lagging(reference, offsets), 5);
    check::near(lag.start * 1e12, 1000.0, 1e-6, "phase: start error 1 ns");
    check::near(lag.mean * 1e12, 30.0, 1e-6, "phase: lagging feedback is positive");
    check::near(lag.lock * 1e12, 30.0, 1e-6, "phase: lock error 30 ps");

    offsets[0] = -1e-9;
    check::near(phase_error(reference, lagging(reference, offsets), 5).start * 1e12, 1000.0, 1e-6,
                "phase: leading start error is absolute");

    // Worst offset first and last of the lock window
    std::vector<double> worst_first = {0, 0, 0, 0, 0, 0, 50e-12, 10e-12, 20e-12, 10e-12};
    std::vector<double> worst_last  = {0, 0, 0, 0, 0, 0, 10e-12, 20e-12, 10e-12, -50e-12};
    PhaseError first = phase_error(reference, lagging(reference, worst_first), 4);
    PhaseError last  = phase_error(reference, lagging(reference, worst_last), 4);
    check::near(first.lock * 1e12, 50.0, 1e-6, "phase: worst offset first");
    check::near(last.lock * 1e12, 50.0, 1e-6, "phase: worst offset last and negative");
    check::near(first.mean * 1e12, 22.5, 1e-6, "phase: mean of worst first");
    check::near(last.mean * 1e12, -2.5, 1e-6, "phase: mean of worst last");

    // Edges without a pair
    std::vector<double> cut(reference.begin(), reference.end() - 1);
    std::vector<double> short_feedback = lagging(cut, std::vector<double>(9, 30e-12));
    check::near(phase_error(reference, short_feedback, 8).mean * 1e12, 30.0, 1e-6,
                "phase: last edge cut off is not paired");
    check::fails([&] { phase_error(reference, short_feedback, 9); }, "phase: too few pairs fail");
    check::fails([&] { phase_error(reference, {}, 1); }, "phase: no feedback fails");

    // Per-cycle offsets and their drift over the lock window
    std::vector<double> ringing = {700e-12, 300e-12, -40e-12, 12e-12, -3e-12, 5e-12, -2e-12, 4e-12, 1e-12, 2e-12};
    std::vector<CycleError> cycles = cycle_errors(reference, lagging(reference, ringing));
    check::that(cycles.size() == 10, "cycles: every reference edge paired");
    check::near(cycles[3].reference, 24e-9, 1e-18, "cycles: reference time of cycle 3");
    check::near(cycles[2].error * 1e12, -40.0, 1e-6, "cycles: leading feedback is negative");
    check::near(phase_error(reference, lagging(reference, ringing), 6).drift * 1e12, 8.0, 1e-6,
                "phase: drift 8 ps over the last 6");
    check::near(phase_error(reference, lagging(reference, ringing), 8).drift * 1e12, 52.0, 1e-6,
                "phase: drift 52 ps over the last 8");
    std::vector<double> high_first = {0, 0, 0, 0, 0, 0, 20e-12, -10e-12, 5e-12, -30e-12};
    std::vector<double> low_first  = {0, 0, 0, 0, 0, 0, -30e-12, 5e-12, -10e-12, 20e-12};
    check::near(phase_error(reference, lagging(reference, high_first), 4).drift * 1e12, 50.0, 1e-6,
                "phase: drift with the highest offset first");
    check::near(phase_error(reference, lagging(reference, low_first), 4).drift * 1e12, 50.0, 1e-6,
                "phase: drift with the lowest offset first");

    // Clock edges in each feedback period
    std::vector<double> clock = edges_at(0.1e-9, 0.25e-9, 200);
    DivideCount by32 = divide_count(clock, edges_at(1e-9, 8e-9, 5));
    check::that(by32.periods == 4 && by32.fewest == 32 && by32.most == 32, "count: 32 clock edges a period");
    std::vector<double> slipped = {1e-9, 9e-9, 16.75e-9, 25e-9};
    DivideCount uneven = divide_count(clock, slipped);
    check::that(uneven.fewest == 31 && uneven.most == 33, "count: 31 and 33 after a slipped edge");
    check::fails([&] { divide_count(clock, {1e-9}); }, "count: one feedback edge fails");

    // Mean of a ramp and of a step
    std::vector<double> ramp_time  = {0, 1, 2, 3};
    std::vector<double> ramp_value = {0, 1, 2, 3};
    check::near(average(ramp_time, ramp_value, 0.5, 2.5), 1.5, 1e-12, "average: ramp");
    check::near(average(ramp_time, {0, 0, 1, 1}, 0, 3), 0.5, 1e-12, "average: step");
    check::fails([&] { average(ramp_time, ramp_value, 2, 4); }, "average: window past the record fails");
    check::fails([&] { average(ramp_time, ramp_value, 2, 1); }, "average: inverted window fails");
}

