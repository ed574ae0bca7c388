// ============================================================================
// test_oscillator.cpp  tests of the tuning drift
// ============================================================================
#include "check.hpp"
#include "oscillator.hpp"
#include "params.hpp"

#include <algorithm>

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

}  // namespace

void oscillator_tests()
{
    drift_over_a_ramp();
}
