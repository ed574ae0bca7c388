// ============================================================================
// noise.hpp  closed-loop phase noise and integrated jitter
// ============================================================================
#pragma once

#include "analysis.hpp"
#include "params.hpp"

#include <array>
#include <functional>
#include <string>
#include <vector>

namespace loopsim {

struct NoiseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Pump noise at vctrl in lock, by the node it enters, each group already
// scaled from the both-on .noise run by its measured tone transfer
inline const std::array<const char*, 5> pump_groups = {"up", "down", "out_up", "out_down", "other"};

struct PumpNoisePoint {
    double              freq;
    std::vector<double> groups;    // A^2/Hz, in the order of pump_groups
    double              density;   // their sum
};

// Noise sources measured at the locking point
struct NoiseInputs {
    int    band        = -1;
    double vtune       = 0;
    int    trim        = -1;
    double vco_white   = 0;   // free-running L(f) = vco_white / f^2 + vco_flicker / f^3
    double vco_flicker = 0;
    std::vector<PumpNoisePoint> pump;
};

NoiseInputs read_noise(const std::string& path);
NoiseInputs parse_noise(const std::string& text, const std::string& source);

// Single-sideband L(f) of each source at the output, in 1/Hz
struct NoiseShares {
    double vco       = 0;
    double pump      = 0;
    double filter    = 0;
    double reference = 0;

    double total() const { return vco + pump + filter + reference; }
};

// Crystal assumed for the reference, at its own frequency
double reference_noise(double freq);

class LoopNoise {
public:
    LoopNoise(const Params& params, const NoiseInputs& inputs);

    NoiseShares at(double freq) const;
    const LinearLoop& loop() const { return loop_; }

private:
    double pump_density(double freq) const;

    NoiseInputs inputs_;
    LinearLoop  loop_;
    double      kelvin_;
};

// sqrt(2 * integral of L df) / (2 pi carrier), on a log grid
double integrated_jitter(const std::function<double(double)>& ssb, double low, double high, double carrier);

const double jitter_low_hz  = 10e3;
const double jitter_high_hz = 62.5e6;

}  // namespace loopsim
