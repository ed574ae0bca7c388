// ============================================================================
// filter.hpp  loop filter with the fitted vtune load, exact in time
// ============================================================================
#pragma once

#include "params.hpp"
#include "vtune_load.hpp"

#include <complex>
#include <vector>

namespace loopsim {

// Nodes: nz (C1), vctrl (C2), vtune (C_a) and, when the load has one, the
// series branch node (C_b). Charge enters at vctrl. Between events the input
// current is constant and every node is advanced in closed form over the modes
// of the RC network, so the step length never affects the result.
class Filter {
public:
    Filter(const FilterValues& values, const VtuneLoad& load, double preset_resistance, double preset_level);

    // Small-signal transimpedance from vctrl current to vtune
    std::complex<double> transimpedance(std::complex<double> s) const;

    void set_preset(bool on);
    bool preset() const { return preset_; }

    void set_all(double volts);
    void advance(double span, double current);
    void inject(double charge);

    double vctrl() const { return node(ctrl); }
    double vtune() const { return node(tune); }
    double node(size_t index) const;
    double vtune_after(double span, double current) const;

    // First-order lags of vtune, advanced in closed form with the network.
    // Without a time constant a lag is vtune itself. Lag 0 is set_lag's.
    void   set_lag(double tau) { set_lags({tau}); }
    void   set_lags(const std::vector<double>& taus);
    size_t lags() const { return lag_taus_.size(); }
    double lagged(size_t index = 0) const;
    double lagged_after(double span, double current) const { return lagged_after(0, span, current); }
    double lagged_after(size_t index, double span, double current) const;

    static const size_t ctrl = 1;
    static const size_t tune = 2;

private:
    struct Modes {
        std::vector<double>              rate;     // eigenvalues of C^-1/2 G C^-1/2
        std::vector<std::vector<double>> vectors;  // node k of mode j: vectors[k][j], scaled by C^-1/2
        std::vector<std::vector<double>> inverse;  // mode j from node k: inverse[j][k]
        std::vector<double>              drive;    // mode response to 1 A into vctrl
    };

    Modes solve(bool preset) const;
    double modal_after(size_t mode, double span, double current) const;
    std::vector<double> voltages() const;
    void load_voltages(const std::vector<double>& volts);

    FilterValues values_;
    VtuneLoad    load_;
    double       preset_conductance_;
    double       preset_level_;
    size_t       size_;
    Modes        free_;
    Modes        held_;
    bool         preset_ = false;
    std::vector<double> modal_;
    std::vector<double> lag_taus_;
    std::vector<double> lagged_;
};

}  // namespace loopsim
