// ============================================================================
// test_filter.cpp  tests of the filter network and the vtune fit
// ============================================================================
#include "check.hpp"
#include "filter.hpp"
#include "oscillator.hpp"
#include "vtune_load.hpp"

#include <cmath>

using namespace loopsim;

namespace {

const double pi = 3.14159265358979323846;

}  // namespace

void filter_tests()
{
    // Step of current into R1-C1 parallel C2, with the vtune node tied close
    // to vctrl: v = I t / C + I R1 (C1 / C)^2 (1 - exp(-t / tau))
    FilterValues values{9.5e3, 24e-12, 1e-12, 1.0};
    VtuneLoad tiny;
    tiny.ca = 1e-15;
    const double current = 100e-6;
    const double c2 = values.c2 + tiny.ca;
    const double total = values.c1 + c2;
    const double tau = values.r1 * values.c1 * c2 / total;
    auto analytic = [&](double t) {
        return current * t / total
             + current * values.r1 * std::pow(values.c1 / total, 2) * (1 - std::exp(-t / tau));
    };

    Filter one(values, tiny, 2.2e3, 0.9);
    one.advance(50e-9, current);
    check::near(one.vctrl(), analytic(50e-9), 1e-6 * analytic(50e-9), "filter step response in one step");

    Filter many(values, tiny, 2.2e3, 0.9);
    for (int i = 0; i < 1000; ++i)
        many.advance(50e-12, current);
    check::near(many.vctrl(), analytic(50e-9), 1e-6 * analytic(50e-9), "filter step response in 1000 steps");
    check::near(many.vctrl(), one.vctrl(), 1e-9, "step length does not change the result");

    Filter early(values, tiny, 2.2e3, 0.9);
    early.advance(3e-9, current);
    check::near(early.vctrl(), analytic(3e-9), 1e-6 * analytic(3e-9), "filter step response inside the first time constant");
    check::near(early.vtune_after(2e-9, current), analytic(5e-9), 1e-6 * analytic(5e-9), "look-ahead of vtune");

    // Loaded network: every coulomb ends on a capacitor
    VtuneLoad load;
    load.ca = 0.3e-12;
    load.rb = 40e3;
    load.cb = 0.5e-12;
    FilterValues real{9.5e3, 24e-12, 1e-12, 4e3};
    Filter loaded(real, load, 2.2e3, 0.9);
    loaded.advance(20e-9, current);
    double stored = real.c1 * loaded.node(0) + real.c2 * loaded.vctrl() + load.ca * loaded.vtune()
                  + load.cb * loaded.node(3);
    check::near(stored, current * 20e-9, 1e-9 * current * 20e-9, "charge is conserved");
    double before = loaded.vctrl();
    loaded.inject(1e-15);
    check::near(loaded.vctrl() - before, 1e-15 / real.c2, 1e-9, "charge lands on C2 at once");

    // The vctrl load acts as more C2, in time and in frequency
    FilterValues split{9.5e3, 24e-12, 0.6e-12, 4e3, 0.4e-12};
    Filter beside(split, load, 2.2e3, 0.9);
    Filter merged(real, load, 2.2e3, 0.9);
    beside.advance(3e-9, current);
    merged.advance(3e-9, current);
    check::near(beside.vtune(), merged.vtune(), 1e-9 * std::abs(merged.vtune()), "vctrl load in the step response");
    std::complex<double> at(0, 2 * M_PI * 10e6);
    check::near(std::abs(beside.transimpedance(at)), std::abs(merged.transimpedance(at)),
                1e-9 * std::abs(merged.transimpedance(at)), "vctrl load in the transimpedance");
    Filter bare(FilterValues{9.5e3, 24e-12, 0.6e-12, 4e3}, load, 2.2e3, 0.9);
    bare.advance(3e-9, current);
    check::that(bare.vtune() > 1.05 * beside.vtune(), "without the vctrl load vtune jumps further");

    // Preset pulls every node to its level through the switch
    Filter held(real, load, 2.2e3, 0.9);
    held.set_preset(true);
    held.advance(20e-6, 0);
    check::near(held.vtune(), 0.9, 1e-6, "preset settles vtune at vdd/2");
    check::near(held.node(0), 0.9, 1e-6, "preset settles C1 at vdd/2");
    held.set_preset(false);
    check::near(held.vctrl(), 0.9, 1e-6, "preset release keeps the voltages");

    // Lag of vtune against a fine integration of dw/dt = (vtune - w) / tau
    for (double tau : {5e-9, 60e-9}) {
        Filter lagging(real, load, 2.2e3, 0.9);
        lagging.set_all(0.9);
        lagging.set_lag(tau);
        lagging.advance(3e-9, current);
        double w = lagging.lagged();
        const int steps = 20000;
        const double span = 40e-9;
        const double h = span / steps;
        for (int k = 0; k < steps; ++k) {
            double v0 = lagging.vtune_after(k * h, current);
            double v1 = lagging.vtune_after((k + 0.5) * h, current);
            double v2 = lagging.vtune_after((k + 1) * h, current);
            double k1 = (v0 - w) / tau;
            double k2 = (v1 - (w + 0.5 * h * k1)) / tau;
            double k3 = (v1 - (w + 0.5 * h * k2)) / tau;
            double k4 = (v2 - (w + h * k3)) / tau;
            w += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
        }
        std::string name = " at tau " + std::to_string(tau * 1e9) + " ns";
        double rise = lagging.vtune_after(span, current) - 0.9;
        check::that(std::abs(lagging.lagged_after(span, current) - lagging.vtune_after(span, current)) > 0.02 * rise,
                    "lag trails vtune" + name);
        check::near(lagging.lagged_after(span, current), w, 1e-6 * rise, "lag in closed form" + name);
        Filter stepped = lagging;
        for (int k = 0; k < 400; ++k)
            stepped.advance(span / 400, current);
        check::near(stepped.lagged(), w, 1e-6 * rise, "lag advanced in 400 steps" + name);
    }

    // A vtune step through the lag gives f0 + K step (1 - (1 - a) exp(-t / tau))
    FilterValues quick{1.0, 1e-15, 1e-15, 1.0};
    VtuneLoad small;
    small.ca = 1e-15;
    Filter stepped(quick, small, 1.0, 0.92);
    stepped.set_all(0.9);
    TuningLag lag{0.7, 30e-9, {}};
    stepped.set_lag(lag.tau);
    stepped.set_preset(true);
    const double gain = 140e6;
    for (double t : {10e-9, 30e-9, 90e-9}) {
        double vtune = stepped.vtune_after(t, 0);
        double freq = 4.0e9 + gain * (effective_vtune(lag, vtune, stepped.lagged_after(t, 0)) - 0.9);
        double expected = 4.0e9 + gain * 0.02 * (1 - (1 - lag.a) * std::exp(-t / lag.tau));
        check::near(freq, expected, 1.0, "frequency step response at " + std::to_string(t * 1e9) + " ns");
    }
    check::near(stepped.lagged_after(0, 0), 0.9, 1e-12, "lag starts from the old level");

    // A slow tap term takes its share back after the step and returns it over its time constant
    Filter tapped(quick, small, 1.0, 0.92);
    tapped.set_all(0.9);
    TuningLag taps{1.0, 0.0, {{0.04, 1e-6}}};
    tapped.set_lags({0.0, 1e-6});
    tapped.set_preset(true);
    for (double t : {20e-9, 1e-6, 5e-6}) {
        double vtune = tapped.vtune_after(t, 0);
        double freq = 4.0e9 + gain * (effective_vtune(taps, vtune, vtune, {tapped.lagged_after(1, t, 0)}) - 0.9);
        double expected = 4.0e9 + gain * 0.02 * (1 - 0.04 * std::exp(-t / 1e-6));
        check::near(freq, expected, 20.0, "tap term step response at " + std::to_string(t * 1e9) + " ns");
    }
    check::fails([&] { tapped.lagged_after(2, 1e-9, 0); }, "a lag the filter does not hold fails");

    // Small-signal view at low frequency is the total capacitance
    std::complex<double> s(0, 2 * pi * 1e3);
    double capacitance = std::abs(1.0 / (s * loaded.transimpedance(s)));
    check::near(capacitance, real.c1 + real.c2 + load.ca + load.cb, 0.01e-12, "transimpedance at 1 kHz");

    // vtune fit recovers a known network
    std::vector<AdmittancePoint> points;
    for (double f : {1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8}) {
        std::complex<double> y = load.admittance(std::complex<double>(0, 2 * pi * f));
        points.push_back({0.9, f, y.real(), y.imag() / (2 * pi * f)});
    }
    VtuneLoad fitted = fit_vtune_load(points);
    check::near(fitted.ca, load.ca, 0.003e-12, "fit finds C_a");
    check::near(fitted.cb, load.cb, 0.005e-12, "fit finds C_b");
    check::near(fitted.rb, load.rb, 0.4e3, "fit finds R_b");

    // A plain capacitor stays one
    std::vector<AdmittancePoint> plain;
    for (double f : {1e5, 1e6, 1e7, 1e8})
        plain.push_back({0.9, f, 0, 0.5e-12});
    VtuneLoad single = fit_vtune_load(plain);
    check::near(single.ca + single.cb, 0.5e-12, 1e-16, "fit of a plain capacitor");
    check::fails([] { fit_vtune_load({{0.9, 1e6, 0, 1e-12}}); }, "fit with one point fails");

    // Blend between control voltages, 1.0 pF at 0.45 V to 0.4 pF at 1.35 V
    Params params;
    for (double volts : {0.45, 0.9, 1.35})
        for (double f : {1e5, 1e6, 1e7, 1e8})
            params.admittance.push_back({volts, f, 0, 1.0e-12 - (volts - 0.45) * 2.0 / 3.0 * 1e-12});
    check::near(vtune_load_at(params, 0.675).ca, 0.85e-12, 1e-16, "load blended between 0.45 and 0.9 V");
    check::near(vtune_load_at(params, 1.2).ca, 0.5e-12, 1e-16, "load blended between 0.9 and 1.35 V");
    check::near(vtune_load_at(params, 1.6).ca, 0.4e-12, 1e-16, "load held above the last voltage");
}
