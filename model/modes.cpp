// ============================================================================
// modes.cpp  reference modes of the IP
// ============================================================================
#include "modes.hpp"

#include <stdexcept>

namespace loopsim {

ModeSettings mode_settings(RefMode mode)
{
    switch (mode) {
    case RefMode::mhz100:
        return {1, 100e6, 40};
    case RefMode::mhz250:
        return {2, 250e6, 16};
    default:
        return {0, 125e6, 32};
    }
}

RefMode parse_mode(const std::string& text)
{
    if (text == "125")
        return RefMode::mhz125;
    if (text == "100")
        return RefMode::mhz100;
    if (text == "250")
        return RefMode::mhz250;
    throw std::invalid_argument("the mode is 125, 100 or 250, not '" + text + "'");
}

std::string mode_name(RefMode mode)
{
    return mode == RefMode::mhz100 ? "100" : mode == RefMode::mhz250 ? "250" : "125";
}

Params in_mode(const Params& params, RefMode mode)
{
    ModeSettings base = mode_settings(RefMode::mhz125);
    if (params.mode != RefMode::mhz125 || params.f_ref != base.f_ref || params.n_div != base.n_div)
        throw ParamsError("corner " + params.corner + " is not a 125 MHz mode file (f_ref "
                          + std::to_string(params.f_ref) + ", n_div " + std::to_string(params.n_div) + ")");
    if (mode != RefMode::mhz125 && !params.mode_ratio.given)
        throw ParamsError("corner " + params.corner + " has no pump_mode_ratio, which the " + mode_name(mode)
                          + " MHz mode needs");

    Params result = params;
    ModeSettings settings = mode_settings(mode);
    result.mode = mode;
    result.f_ref = settings.f_ref;
    result.n_div = settings.n_div;
    return result;
}

int divider_ratio(bool m100, bool m250)
{
    return m100 ? 40 : m250 ? 16 : 32;
}

int prescale_ratio(bool m250)
{
    return m250 ? 4 : 2;
}

double pump_ratio(const Params& params, bool m100, bool m250)
{
    if (!m100 && !m250)
        return 1.0;
    if (m100 && m250)
        throw std::logic_error("m100 and m250 are both high");
    if (!params.mode_ratio.given)
        throw ParamsError("corner " + params.corner + " has no pump_mode_ratio for the "
                          + std::string(m100 ? "100" : "250") + " MHz mode");
    return m100 ? params.mode_ratio.m100 : params.mode_ratio.m250;
}

double pump_ratio(const Params& params)
{
    return pump_ratio(params, params.mode == RefMode::mhz100, params.mode == RefMode::mhz250);
}

}  // namespace loopsim
