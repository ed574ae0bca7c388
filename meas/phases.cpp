// ============================================================================
// phases.cpp  quadrature phase spacing, duty cycle and delay
// ============================================================================
#include "phases.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace {

// A phase that has lost or doubled edges would still give a mean spacing, so
// every phase must run at the stated period first.
const double period_tolerance = 0.02;

const char* const pair_names[4] = {"I->Q", "Q->Ib", "Ib->Qb", "Qb->I"};

void check_period(const std::vector<double>& rising, double period, const std::string& name)
{
    if (rising.size() < 3)
        throw std::runtime_error(name + ": " + std::to_string(rising.size()) + " rising edges, 3 needed");
    double measured = (rising.back() - rising.front()) / (rising.size() - 1);
    if (std::fabs(measured / period - 1) > period_tolerance)
        throw std::runtime_error(name + ": period " + std::to_string(measured * 1e12) + " ps, "
                                 + std::to_string(period * 1e12) + " ps expected");
}

}  // namespace

// ----------------------------------------------------------------------------
// Lag of one edge train behind another
// ----------------------------------------------------------------------------
// Each edge of first is paired with the next edge of second at or after it.
// An edge of first with no later edge of second ends the pairing, since the
// record was cut there.
Lag mean_lag(const std::vector<double>& first, const std::vector<double>& second, double period)
{
    if (!(period > 0))
        throw std::runtime_error("period must be positive");

    Lag lag{0.0, 0};
    for (double t : first) {
        auto next = std::lower_bound(second.begin(), second.end(), t);
        if (next == second.end())
            break;
        double gap = *next - t;
        if (gap >= period * (1 + period_tolerance))
            throw std::runtime_error("no edge within a period after the edge at "
                                     + std::to_string(t * 1e9) + " ns");
        lag.mean += gap;
        ++lag.count;
    }
    if (lag.count == 0)
        throw std::runtime_error("no edge pairs");
    lag.mean /= lag.count;
    return lag;
}

// ----------------------------------------------------------------------------
// Spacing of the four phases
// ----------------------------------------------------------------------------
QuadratureSpacing quadrature_spacing(const std::array<std::vector<double>, 4>& rising, double period,
                                     int min_cycles)
{
    for (int k = 0; k < 4; ++k)
        check_period(rising[k], period, std::string("phase ") + std::to_string(k));

    QuadratureSpacing result{};
    result.cycles = -1;
    for (int k = 0; k < 4; ++k) {
        Lag lag = mean_lag(rising[k], rising[(k + 1) % 4], period);
        if (lag.count < min_cycles)
            throw std::runtime_error(std::string(pair_names[k]) + ": " + std::to_string(lag.count)
                                     + " edges, " + std::to_string(min_cycles) + " needed");
        result.spacing_deg[k] = 360.0 * lag.mean / period;
        result.error_deg      = std::max(result.error_deg, std::fabs(result.spacing_deg[k] - 90.0));
        result.cycles         = result.cycles < 0 ? lag.count : std::min(result.cycles, lag.count);
    }
    return result;
}

// ----------------------------------------------------------------------------
// Duty cycle
// ----------------------------------------------------------------------------
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling, double period,
                  int min_cycles)
{
    check_period(rising, period, "rising edges");
    check_period(falling, period, "falling edges");
    Lag high = mean_lag(rising, falling, period);
    if (high.count < min_cycles)
        throw std::runtime_error("duty cycle: " + std::to_string(high.count) + " edges, "
                                 + std::to_string(min_cycles) + " needed");
    return high.mean / period;
}
