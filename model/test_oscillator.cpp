// ============================================================================
// test_oscillator.cpp  tests of the tuning drift
// ============================================================================
#include "check.hpp"
#include "oscillator.hpp"
#include "params.hpp"

#include <algorithm>
#include <string>

using namespace loopsim;

namespace {

Params flat_band(double freq)
{
    Params params = read_params(check::synthetic);
    params.tuning[3] = {{0.45, freq}, {0.9, freq}, {1.35, freq}};
    return params;
}

void drift_over_a_ramp()
{
    Params cold = flat_band(4.0e9);
    Params hot = flat_band(4.1e9);
    Oscillator oscillator(cold);
    oscillator.drift_toward(hot, [](double at) { return std::clamp((at - 1e-6) / 1e-6, 0.0, 1.0); });
    auto held = [](double) { return 0.9; };

    check::near(oscillator.cycles(3, held, 0, 1e-6), 4000, 1e-6, "cycles before the ramp");
    check::near(oscillator.cycles(3, held, 1e-6, 0.5e-6), 2012.5, 1e-6, "cycles over the first half of the ramp");
    check::near(oscillator.cycles(3, held, 1.5e-6, 0.5e-6), 2037.5, 1e-6, "cycles over the second half of the ramp");
    check::near(oscillator.cycles(3, held, 2e-6, 1e-6), 4100, 1e-6, "cycles after the ramp");
    check::near(oscillator.frequency_at(3, 0.9, 1.25e-6), 4.025e9, 1, "frequency a quarter into the ramp");
    check::near(oscillator.frequency(3, 0.9), 4.0e9, 1, "the static table is kept");

    Oscillator plain(cold);
    check::near(plain.frequency_at(3, 0.9, 5e-6), 4.0e9, 1, "no drift without a second table");
}

// A +1 % step in the record 1 us after en_vco, which rose at 0.5 us
Params stepped(double error)
{
    Params params = flat_band(4.0e9);
    params.startup_error = {{0.2e-6, 0.002}, {1e-6, 0}, {1.001e-6, error}, {3e-6, error}};
    return params;
}

void startup_record()
{
    auto held = [](double) { return 0.9; };
    for (double error : {0.01, -0.01}) {
        std::string sign = error > 0 ? " (+1 % step)" : " (-1 % step)";
        Oscillator oscillator(stepped(error));
        check::near(oscillator.frequency_at(3, 0.9, 2e-6), 4.0e9, 1, "no record before en_vco rises" + sign);
        oscillator.restart_record(0.5e-6);
        check::near(oscillator.frequency_at(3, 0.9, 0.6e-6), 4.0e9 * 1.002, 1, "first point held before it" + sign);
        check::near(oscillator.frequency_at(3, 0.9, 1.1e-6), 4.0e9 * 1.001, 1, "linear between points" + sign);
        check::near(oscillator.frequency_at(3, 0.9, 2.5e-6), 4.0e9 * (1 + error), 1, "step applied" + sign);
        check::near(oscillator.frequency_at(3, 0.9, 9e-6), 4.0e9 * (1 + error), 1, "last point held after it" + sign);
        check::near(oscillator.cycles(3, held, 2e-6, 1e-6), 4000 * (1 + error), 1e-6,
                    "cycles over a microsecond after the step" + sign);
        check::near(oscillator.frequency(3, 0.9), 4.0e9, 1, "static tuning without the record" + sign);

        // A second en_vco edge starts the record again
        oscillator.restart_record(8e-6);
        check::near(oscillator.startup_error(8.1e-6), 0.002, 1e-12, "record restarts at a second en_vco edge" + sign);
        check::near(oscillator.startup_error(10e-6), error, 1e-12, "restarted record reaches its step" + sign);
    }

    Params bare = flat_band(4.0e9);
    bare.startup_error.clear();
    Oscillator without(bare);
    check::fails([&] { without.restart_record(0); }, "restart without a record fails");
}

}  // namespace

void oscillator_tests()
{
    drift_over_a_ramp();
    startup_record();
}
