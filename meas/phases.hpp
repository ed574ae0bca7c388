// ============================================================================
// phases.hpp  quadrature phase spacing, duty cycle and delay
// ============================================================================
#pragma once

#include <array>
#include <vector>

struct Lag {
    double mean;  // s
    int    count;
};

struct QuadratureSpacing {
    std::array<double, 4> spacing_deg;  // I->Q, Q->Ib, Ib->Qb, Qb->I
    double                error_deg;    // largest |spacing - 90|
    int                   cycles;       // fewest edges averaged for any pair
};

Lag mean_lag(const std::vector<double>& first, const std::vector<double>& second, double period);

QuadratureSpacing quadrature_spacing(const std::array<std::vector<double>, 4>& rising, double period,
                                     int min_cycles);

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling, double period,
                  int min_cycles);
