// ============================================================================
// pump.hpp  charge pump currents from the corner tables
// ============================================================================
#pragma once

#include "params.hpp"

#include <array>
#include <vector>

namespace loopsim {

struct PumpCurrents {
    double up;
    double down;
};

class Pump {
public:
    explicit Pump(const Params& params);

    PumpCurrents currents(int trim, double vctrl) const;

    // Charge a locked cycle leaves on vctrl beyond the reset overlap mismatch
    double residual_charge(double vctrl) const;

    // Scales every current, for tests of the comparison
    void scale(double factor) { scale_ = factor; }

private:
    struct Table {
        std::vector<double> volts;
        std::vector<double> up;
        std::vector<double> down;
    };

    double vdd_;
    double overlap_;
    std::array<Table, 16> tables_;
    std::vector<double>   charge_volts_;
    std::vector<double>   charge_;
    double scale_ = 1.0;
};

}  // namespace loopsim
