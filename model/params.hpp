// ============================================================================
// params.hpp  corner parameter file of the loop model
// ============================================================================
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace loopsim {

struct ParamsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct TuningPoint {
    double vtune;
    double freq;
};

struct AdmittancePoint {
    double vtune;
    double freq;
    double conductance;
    double capacitance;
};

struct PumpPoint {
    double vctrl;
    double up;
    double down;
};

struct ChargePoint {
    double vctrl;
    double charge;
};

// Frequency follows a*vtune + (1 - a)*w, where w lags vtune by tau
struct DynamicsPoint {
    double vtune;
    double a;
    double tau;
};

// One high-pass term of the taps' slow networks: the tuning gain falls by
// share once vtune has moved for longer than tau
struct TapTerm {
    double vtune;
    double share;
    double tau;
};

struct SlowTerm {
    double share;
    double tau;
};

struct TuningLag {
    double a   = 1;
    double tau = 0;
    std::vector<SlowTerm> slow;
};

// Charge a transistor run of detector and pump delivers over one cycle with
// the reference lead ahead of fb, less the charge of an aligned cycle
struct OffsetCharge {
    double lead;
    double charge;
};

// Relative frequency error (f - f_settled) / f_settled of the oscillator at
// a time after en_vco rises, while its taps settle, the same for every band
struct StartupPoint {
    double time;
    double error;
};

// c_ctrl is the rest of the vctrl node: the pump's output with its switches
// open and the wire from pump to filter, in parallel with C2
struct FilterValues {
    double r1;
    double c1;
    double c2;
    double r3;
    double c_ctrl = 0;

    double at_ctrl() const { return c2 + c_ctrl; }
};

// Reference modes of the MODE register
enum class RefMode { mhz125, mhz100, mhz250 };

// Pump current with m100 and with m250 over that with neither
struct PumpModeRatio {
    bool   given = false;
    double m100  = 0;
    double m250  = 0;
};

struct Params {
    std::string corner;
    RefMode     mode        = RefMode::mhz125;
    double vdd          = 0;
    double temp         = 0;
    double f_ref        = 0;
    int    n_div        = 0;
    double window_low   = 0;
    double window_high  = 0;
    double pfd_reset    = 0;
    double pfd_delay    = 0;
    double wide_sample  = 0;
    FilterValues filter = {};

    std::array<std::vector<TuningPoint>, 16> tuning;
    std::array<bool, 16>                     mid_only = {};   // mapped at mid control alone
    std::array<std::vector<PumpPoint>, 16>   pump;
    std::vector<AdmittancePoint>             admittance;
    std::vector<ChargePoint>                 pump_charge;
    std::vector<DynamicsPoint>               dynamics;
    std::vector<TapTerm>                     taps;
    std::vector<OffsetCharge>                offset_charge;
    std::vector<StartupPoint>                startup_error;
    int                                      offset_trim  = -1;
    double                                   offset_vctrl = 0;
    PumpModeRatio                            mode_ratio;

    double ref_period() const { return 1.0 / f_ref; }
    double mid_control() const { return 0.5 * (window_low + window_high); }
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source);

// Tuning dynamics at vtune, linear between the points and held at the ends,
// with the tap terms measured nearest vtune
TuningLag tuning_lag_at(const Params& params, double vtune);

// Admittance points grouped by control voltage, lowest first
std::vector<std::vector<AdmittancePoint>> admittance_sets(const Params& params);

}  // namespace loopsim
