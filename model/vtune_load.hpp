// ============================================================================
// vtune_load.hpp  lumped fit of the oscillator's vtune admittance
// ============================================================================
#pragma once

#include "params.hpp"

#include <complex>
#include <vector>

namespace loopsim {

// C_a in parallel with a series R_b and C_b
struct VtuneLoad {
    double vtune = 0;
    double ca    = 0;
    double rb    = 0;
    double cb    = 0;
    double rms_error = 0;   // of the fit, as a fraction of the mean capacitance

    std::complex<double> admittance(std::complex<double> s) const;
};

VtuneLoad fit_vtune_load(const std::vector<AdmittancePoint>& points);

// Fit at vtune, from the measured points blended between the two nearest
// control voltages and held at the ends
VtuneLoad vtune_load_at(const Params& params, double vtune);

}  // namespace loopsim
