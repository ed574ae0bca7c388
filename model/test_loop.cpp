// ============================================================================
// test_loop.cpp  tests of the event loop, the count and the comparison
// ============================================================================
#include "check.hpp"
#include "pump.hpp"
#include "cli.hpp"
#include "loop.hpp"
#include "runs.hpp"
#include "trace.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace loopsim;

namespace {

const double pi = 3.14159265358979323846;

// Band 7 of the synthetic corner runs at 4.0 GHz here
const double lock_vctrl = 0.9 - 4.0e9 * 0.0107 * 0.5 / 140e6;

// Second-order loop: a straight tuning line and a flat pump far beyond any
// swing, and a vtune node tied to vctrl, so nothing clips
Params second_order_params(double pump, double r1, double c1)
{
    Params params = read_params(check::synthetic);
    params.vdd = 100;
    params.tuning[7] = {{-50, 4.0e9 - 50.9 * 140e6}, {0.9, 4.0e9}, {50, 4.0e9 + 49.1 * 140e6}};
    for (auto& table : params.pump)
        table = {{-50, pump, pump}, {0.9, pump, pump}, {50, pump, pump}};
    params.pump_charge = {{-50, 0}, {0.9, 0}, {50, 0}};
    params.filter = {r1, c1, 1e-15, 1.0};
    params.admittance = {{0.9, 1e6, 0, 1e-15}, {0.9, 1e7, 0, 1e-15}, {0.9, 1e8, 0, 1e-15}};
    return params;
}

void natural_frequency_and_damping()
{
    const double natural = 1e6;
    const double damping = 0.7;
    const double c1 = 24e-12;
    const double wn = 2 * pi * natural;
    const double pump = wn * wn * 32 * c1 / 140e6;
    const double r1 = 2 * damping / (wn * c1);
    Params params = second_order_params(pump, r1, c1);

    const double lead = 100e-12;
    Trace trace = run_step(params, {7, 8, 0.9, lead, 400});

    // Phase-step error of the continuous loop: e = e0 exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)
    double wd = wn * std::sqrt(1 - damping * damping);
    double worst = 0;
    for (const auto& [cycle, line] : trace) {
        double t = cycle * params.ref_period();
        double expected = lead * std::exp(-damping * wn * t)
                        * (std::cos(wd * t) - damping * wn / wd * std::sin(wd * t));
        worst = std::max(worst, std::abs(line.error - expected));
    }
    check::that(worst < 0.05 * lead, "second-order step follows its natural frequency and damping (worst "
                                         + std::to_string(worst / lead * 100) + " %)");

    // The same loop read as twice the natural frequency misses by far
    double wrong = 0;
    for (const auto& [cycle, line] : trace) {
        double t = cycle * params.ref_period();
        double w = 2 * wn;
        double expected = lead * std::exp(-damping * w * t)
                        * (std::cos(w * std::sqrt(1 - damping * damping) * t)
                           - damping / std::sqrt(1 - damping * damping) * std::sin(w * std::sqrt(1 - damping * damping) * t));
        wrong = std::max(wrong, std::abs(line.error - expected));
    }
    check::that(wrong > 0.2 * lead, "a doubled natural frequency does not fit");
}

// Half-count of the first search window with the filter held at mid control
int first_count(const Params& params)
{
    LoopSetup setup;
    Loop loop(params, setup);
    loop.filter().set_all(0.5 * params.vdd);
    loop.run_until(5e-6);
    int low = -1, high = -1;
    loop.logic().read(0x09, [&](int data) { low = data; });
    loop.logic().read(0x0A, [&](int data) { high = data; });
    loop.run_until(5.2e-6);
    if (low < 0 || high < 0)
        throw std::runtime_error("COUNT was not read back");
    return low + 256 * (high & 1);
}

void counts()
{
    Params params = read_params(check::synthetic);
    double freq = 4.0e9 * (1 + 0.0107 * (7.5 - 8));
    double expected = freq / 32 * 160 * 2 / params.f_ref;
    int count = first_count(params);
    check::near(count, expected, 1.0, "count of band 8 at mid control");

    for (auto& point : params.tuning[8])
        point.freq *= 0.875;
    count = first_count(params);
    check::near(count, expected * 0.875, 1.0, "count of band 8 moved to 3.48 GHz");
}

// A record 1 % high or low over the whole search moves the first count by
// the same fraction, at the logic's own timing
void startup_counts()
{
    Params params = read_params(check::synthetic);
    double freq = 4.0e9 * (1 + 0.0107 * (7.5 - 8));
    double expected = freq / 32 * 160 * 2 / params.f_ref;
    for (double error : {0.01, -0.01}) {
        params.startup_error = {{0, error}, {20e-6, error}};
        check::near(first_count(params), expected * (1 + error), 1.0,
                    std::string("count of band 8 with a ") + (error > 0 ? "+1 %" : "-1 %") + " start-up record");
    }
}

// A restart drops en_vco, and its next rise starts the record again
void startup_restart()
{
    Params params = read_params(check::synthetic);
    params.startup_error = {{0, 0.01}, {2e-6, 0.01}, {2.1e-6, 0}, {1e-3, 0}};
    Loop loop(params, LoopSetup{});
    loop.run_until(5e-6);
    check::near(loop.oscillator().startup_error(loop.time()), 0, 1e-15, "record settled 5 us after en_vco");

    loop.logic().write(reg::control, 0x0B);
    loop.run_until(7e-6, [&]() { return !loop.outputs().en_vco; });
    double fell = loop.time();
    loop.run_until(9e-6, [&]() { return loop.outputs().en_vco; });
    check::that(!loop.outputs().en_vco || loop.time() - fell > 1e-6, "restart holds en_vco low for OFF and BIAS");
    check::near(loop.oscillator().startup_error(loop.time() + 1e-6), 0.01, 1e-15,
                "record starts again at the second en_vco edge");
    check::near(loop.oscillator().frequency_at(7, 0.9, loop.time() + 1e-6), 1.01 * loop.oscillator().frequency(7, 0.9),
                1, "second en_vco edge moves the oscillator by the record");
}

// The logic's rail pin follows vctrl against the window one reference
// edge after the comparators' decision. The filter starts from 0 V, which
// lies below the window until preset.
void rail_pin()
{
    Params params = read_params(check::synthetic);
    double period = params.ref_period();
    Loop loop(params, LoopSetup{});
    loop.run_until(4.5 * period);
    check::that(loop.rail(), "rail high with vctrl at 0 V before preset");
    loop.filter().set_all(params.mid_control());
    loop.run_until(12.5 * period);
    check::that(!loop.rail(), "rail low at mid control");

    for (double volts : {params.window_high + 0.05, params.window_low - 0.05}) {
        std::string where = " at " + std::to_string(volts) + " V";
        double set = loop.time();
        loop.filter().set_all(volts);
        loop.run_until(set + 1.0 * period);
        check::that(!loop.rail(), "rail still low one reference edge after vctrl left the window" + where);
        loop.run_until(set + 2.0 * period);
        check::that(loop.rail(), "rail high two reference edges after vctrl left the window" + where);
        int status = -1;
        loop.logic().read(reg::status, [&status](int data) { status = data; });
        loop.run_until(loop.time() + 20 * period, [&status]() { return status >= 0; });
        check::that(status >= 0 && (status & 0x08), "STATUS rail bit set" + where);

        loop.filter().set_all(params.mid_control());
        loop.run_until(loop.time() + 4 * period);
        check::that(!loop.rail(), "rail low again inside the window" + where);
    }
}

void step_signs()
{
    Params params = read_params(check::synthetic);
    for (double lead : {200e-12, -200e-12}) {
        Trace trace = run_step(params, {7, 8, lock_vctrl, lead, 60});
        std::string name = " with a lead of " + std::to_string(lead * 1e12) + " ps";
        check::near(trace.at(0).error, lead, 1e-15, "first error equals the start offset" + name);
        double next = trace.at(1).error;
        check::that(next * lead > 0 && std::abs(next) < std::abs(lead), "first correction toward zero" + name);
        check::that(std::abs(trace.at(59).error) < 0.1 * std::abs(lead), "step settles" + name);
    }
}

void lagging_step()
{
    Params params = read_params(check::synthetic);
    Trace plain = run_step(params, {7, 8, lock_vctrl, 200e-12, 60});
    params.dynamics.clear();
    params.dynamics.push_back({0.9, 0.5, 100e-9});
    Trace lagged = run_step(params, {7, 8, lock_vctrl, 200e-12, 60});

    double plain_under = 0;
    double lagged_under = 0;
    for (long k = 0; k < 60; ++k) {
        plain_under = std::min(plain_under, plain.at(k).error);
        lagged_under = std::min(lagged_under, lagged.at(k).error);
    }
    check::near(lagged.at(0).error, 200e-12, 1e-15, "lagging tuning starts from the same lead");
    check::that(model_error_pct(plain, lagged, 0) > 5, "lagging tuning changes the step response");
    check::that(lagged_under < 1.2 * plain_under, "lagging tuning overshoots further");
    check::that(std::abs(lagged.at(59).error) < 0.1 * 200e-12, "lagging step settles");
}

// Taps that take 5 % of the gain back in the loop band slow the step, and a
// pump that delivers 90 % of its table charge slows it as well
void tapped_and_drooping_step()
{
    Params params = read_params(check::synthetic);
    Trace plain = run_step(params, {7, 8, lock_vctrl, 500e-12, 40});
    Params tapped = params;
    tapped.taps.push_back({0.9, 0.05, 2e-6});
    Trace slowed = run_step(tapped, {7, 8, lock_vctrl, 500e-12, 40});
    check::that(slowed.at(4).error > plain.at(4).error + 1e-12, "tap network slows the step");

    Params drooping = params;
    PumpCurrents at = Pump(params).currents(8, lock_vctrl);
    drooping.offset_trim = 8;
    drooping.offset_vctrl = lock_vctrl;
    drooping.offset_charge = {{-1e-9, -0.9e-9 * at.down}, {-2e-11, -1.8e-11 * at.down},
                              {2e-11, 1.8e-11 * at.up}, {1e-9, 0.9e-9 * at.up}};
    Trace drooped = run_step(drooping, {7, 8, lock_vctrl, 500e-12, 60});
    check::that(drooped.at(1).error > plain.at(1).error + 1e-12, "weaker offset charge slows the first correction");
    check::that(std::abs(drooped.at(59).error) < 0.1 * 500e-12, "drooping step settles");
}

void comparison()
{
    Params params = read_params(check::synthetic);
    StepRun run{7, 8, lock_vctrl, 200e-12, 80};
    Trace single = run_step(params, run);
    run.pump_scale = 2.0;
    Trace doubled = run_step(params, run);

    check::near(model_error_pct(single, single, 0), 0, 0, "a trace agrees with itself");
    double off = model_error_pct(single, doubled, 0);
    check::that(off > 20, "pump current off by 2 gives model_error_pct above 20 (" + std::to_string(off) + ")");
    check::that(model_error_pct(doubled, single, 0) > 20, "the same with the traces swapped");

    // Command line, with files
    std::string a = check::scratch_file("a.txt", "");
    std::string b = check::scratch_file("b.txt", "");
    write_trace(a, single);
    write_trace(b, doubled);
    std::ostringstream out, err;
    check::that(run_command({"compare", "--transistor", a, "--model", b}, out, err) == 0
                    && out.str().find("model_error_pct = ") == 0,
                "compare prints model_error_pct");
    std::string garbled = check::scratch_file("garbled.txt", "0 2e-09 2e-10\n1 1e-08 1.4e-1O\n");
    check::that(run_command({"compare", "--transistor", garbled, "--model", b}, out, err) != 0,
                "compare fails on a garbled trace");
    check::that(run_command({"compare", "--transistor", a, "--model", "no-such-trace.txt"}, out, err) != 0,
                "compare fails on a missing trace");
    std::string zero = check::scratch_file("zero.txt", "0 2e-09 0\n1 1e-08 1e-11\n");
    check::that(run_command({"compare", "--transistor", zero, "--model", b}, out, err) != 0,
                "compare fails when the first transistor error is zero");
    check::that(run_command({"step", "--params", check::synthetic, "--band", "7", "--trim", "8",
                             "--vctrl", "0.75", "--lead", "2e-10", "--cycles", "20", "--out", a},
                            out, err) == 0,
                "step command writes its trace");
    check::that(read_trace(a).size() == 20, "step trace holds the asked cycles");
}

// Worst phase error of the lock check, with the largest error first and last
void monitor_worst()
{
    Params params = read_params(check::synthetic);
    auto run = [&](double vctrl, double lead) {
        LoopSetup setup;
        setup.with_logic = false;
        setup.band = 7;
        setup.first_ref = 2e-9;
        Loop loop(params, setup);
        Oscillator oscillator(params);
        loop.start_open(vctrl, params.n_div - oscillator.frequency(7, vctrl) * (2e-9 + lead));
        PhaseMonitor monitor(loop);
        loop.run_until(2e-9 + 5.5 * params.ref_period());
        double largest = 0;
        for (long k = 0; k < 5; ++k)
            largest = std::max(largest, std::abs(monitor.error(k)));
        return std::make_pair(monitor.worst(0, 4), largest);
    };

    auto settling = run(lock_vctrl, 200e-12);
    check::near(settling.first, 200e-12, 1e-15, "worst error when the first cycle is largest");
    auto drifting = run(0.9, 0);
    check::that(drifting.second > 100e-12, "a 21 MHz offset drifts by over 100 ps in 5 cycles");
    check::near(drifting.first, drifting.second, 1e-16, "worst error when the last cycle is largest");
}

void compare_orders()
{
    Trace transistor = parse_trace("0 0 100e-12\n1 8e-9 50e-12\n2 16e-9 0\n", "a");
    Trace late = parse_trace("0 0 100e-12\n1 8e-9 50e-12\n2 16e-9 30e-12\n", "b");
    Trace early = parse_trace("0 0 130e-12\n1 8e-9 50e-12\n2 16e-9 0\n", "c");
    check::near(model_error_pct(transistor, late, 0), 30, 1e-9, "largest difference in the last cycle");
    check::near(model_error_pct(transistor, early, 0), 30, 1e-9, "largest difference in the first cycle");
    check::near(model_error_pct(transistor, late, 2), 0, 1e-9, "--cycles leaves later cycles out");
    check::fails([] { parse_trace("0 0 1e-10 7\n", "extra"); }, "trace line with four fields fails");
    check::fails([] { parse_trace("# nothing\n", "empty"); }, "trace without cycles fails");
}

void cold_start()
{
    Params params = read_params(check::synthetic);
    std::ostringstream trace;
    ColdStart run = run_coldstart(params, 40e-6, &trace);
    check::that(run.locked && !run.failed, "synthetic corner locks from cold");
    check::that(run.band == 7 || run.band == 8, "cold start ends on a band next to 4.0 GHz");
    check::that(run.lock_time > 10e-6 && run.lock_time < 20e-6, "lock time inside the search budget");
    check::that(run.worst <= lock_error_limit, "phase error clean before lock");
    check::near(run.vctrl, run.band == 7 ? lock_vctrl : 0.9 + 4.0e9 * 0.0107 * 0.5 / 140e6, 0.01,
                "locked control voltage puts the band at 4.0 GHz");
    check::that(trace.str().size() > 1000, "cold start writes its trace");
}

// Eight divider phases put the first fb edge after en_pfd around the whole
// reference period, and every phase locks
void coldstart_phases()
{
    Params params = read_params(check::synthetic);
    std::vector<ColdStart> runs = run_coldstart_phases(params, 40e-6, 8);
    std::vector<double> leads;
    bool locked = true;
    for (const auto& run : runs) {
        locked = locked && run.locked && run.worst <= lock_error_limit;
        double wrapped = std::fmod(run.start_error + params.ref_period(), params.ref_period());
        leads.push_back(wrapped);
    }
    check::that(runs.size() == 8 && locked, "every one of 8 divider phases locks");
    std::sort(leads.begin(), leads.end());
    double widest = leads.front() + params.ref_period() - leads.back();
    for (size_t k = 1; k < leads.size(); ++k)
        widest = std::max(widest, leads[k] - leads[k - 1]);
    check::that(widest < 1.5 * params.ref_period() / 8, "8 phases leave no gap over 1.5 eighths of a period ("
                                                            + std::to_string(widest * 1e12) + " ps)");
    check::near(runs[0].lock_time, run_coldstart(params, 40e-6, nullptr).lock_time, 0, "phase 0 is the plain cold start");

    std::ostringstream out, err;
    check::that(run_command({"coldstart", "--params", check::synthetic, "--phases", "8"}, out, err) == 0,
                "coldstart --phases 8 runs");
    std::string text = out.str();
    double worst = 0;
    for (const auto& run : runs)
        worst = std::max(worst, run.lock_time);
    char line[64];
    std::snprintf(line, sizeof line, "lock_time_us = %.3f\n", worst * 1e6);
    check::that(text.find(line) == 0, "coldstart --phases prints the latest lock first");
    check::that(text.find("lock_time_us_phase_7 = ") != std::string::npos
                    && text.find("lock_time_us_phase_8 = ") == std::string::npos,
                "coldstart --phases 8 prints 8 phases");
    check::that(run_command({"coldstart", "--params", check::synthetic, "--phases", "1"}, out, err) != 0,
                "coldstart --phases 1 fails");
    check::that(run_command({"coldstart", "--params", check::synthetic, "--phases", "eight"}, out, err) != 0,
                "coldstart --phases takes a number");
}

// A bias that starts off runs nothing until en_bias has been low for its
// discharge time; a restart holds en_bias low for 32 clk cycles (0.512 us),
// and BIAS lasts 96 cycles (1.536 us) before the oscillator runs
bool bias_after_restart(const Params& params, const LoopSetup& setup)
{
    Loop loop(params, setup);
    loop.run_until(1e-6);
    check::that(!loop.running(), "no oscillator before the restart");
    loop.logic().write(reg::control, 0x0B);
    loop.run_until(3.5e-6);
    return loop.bias_on() && loop.running();
}

void bias_kick()
{
    Params params = read_params(check::synthetic);
    LoopSetup healthy;
    Loop loop(params, healthy);
    loop.run_until(2e-6);
    check::that(loop.bias_on() && loop.running(), "a healthy bias runs the oscillator 2 us after reset");

    LoopSetup stuck;
    stuck.bias_starts_off = true;
    check::that(bias_after_restart(params, stuck), "a restart kicks a bias that started off");

    stuck.bias_discharge = 0.6e-6;
    check::that(!bias_after_restart(params, stuck), "a bias that needs 0.6 us of discharge stays off");
}

}  // namespace

void loop_tests()
{
    natural_frequency_and_damping();
    counts();
    step_signs();
    lagging_step();
    tapped_and_drooping_step();
    comparison();
    monitor_worst();
    compare_orders();
    cold_start();
    coldstart_phases();
    startup_counts();
    startup_restart();
    rail_pin();
    bias_kick();
}
