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

    // Charge to add to a cycle's current pulses so that a lead of the
    // reference over fb delivers what the transistor run delivered
    double offset_correction(int trim, double vctrl, double lead) const;

    // Slope of the delivered charge at small offsets over the table's current
    double small_signal_ratio() const { return small_ratio_; }

    // Scales every current, for tests of the comparison
    void scale(double factor) { scale_ = factor; }

    // Base current of the mode the pins select, over that of the 125 MHz mode
    void set_mode_ratio(double ratio) { mode_ratio_ = ratio; }

private:
    struct Table {
        std::vector<double> volts;
        std::vector<double> up;
        std::vector<double> down;
    };

    void read_offsets(const Params& params);

    double vdd_;
    double overlap_;
    std::array<Table, 16> tables_;
    std::vector<double>   charge_volts_;
    std::vector<double>   charge_;
    std::vector<double>   offset_leads_;
    std::vector<double>   offset_ratios_;   // delivered over table charge, lead by lead
    double small_ratio_ = 1.0;
    double scale_ = 1.0;
    double mode_ratio_ = 1.0;
};

}  // namespace loopsim
