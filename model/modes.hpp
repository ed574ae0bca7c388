// ============================================================================
// modes.hpp  reference modes of the IP
// ============================================================================
#pragma once

#include "params.hpp"

#include <string>

namespace loopsim {

struct ModeSettings {
    int    code;       // ref_mode field of the MODE register
    double f_ref;
    int    n_div;
};

ModeSettings mode_settings(RefMode mode);

// "125", "100" or "250"
RefMode parse_mode(const std::string& text);
std::string mode_name(RefMode mode);

// A parameter file of the 125 MHz mode run in another mode: its reference
// and divider, and the pump's ratio from the file, which a mode other than
// 125 MHz needs
Params in_mode(const Params& params, RefMode mode);

// What the m100 and m250 pins select
int    divider_ratio(bool m100, bool m250);
int    prescale_ratio(bool m250);
double pump_ratio(const Params& params, bool m100, bool m250);
double pump_ratio(const Params& params);

}  // namespace loopsim
