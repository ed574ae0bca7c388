// ============================================================================
// pump.cpp  charge pump currents from the corner tables
// ============================================================================
#include "pump.hpp"

#include "interpolate.hpp"

#include <algorithm>

namespace loopsim {

namespace {

const int reference_trim = 8;

}  // namespace

Pump::Pump(const Params& params) : vdd_(params.vdd), overlap_(params.pfd_reset)
{
    for (int trim = 0; trim < 16; ++trim)
        for (const auto& point : params.pump[trim]) {
            tables_[trim].volts.push_back(point.vctrl);
            tables_[trim].up.push_back(point.up);
            tables_[trim].down.push_back(point.down);
        }
    for (const auto& point : params.pump_charge) {
        charge_volts_.push_back(point.vctrl);
        charge_.push_back(point.charge);
    }
}

PumpCurrents Pump::currents(int trim, double vctrl) const
{
    const Table& table = tables_.at(trim);
    PumpCurrents result{linear(table.volts, table.up, vctrl), linear(table.volts, table.down, vctrl)};

    // Compliance beyond the table: the source fades to zero at vdd, the sink at ground
    double top = table.volts.back();
    double bottom = table.volts.front();
    if (vctrl > top)
        result.up *= std::clamp((vdd_ - vctrl) / (vdd_ - top), 0.0, 1.0);
    if (vctrl < bottom)
        result.down *= std::clamp(vctrl / bottom, 0.0, 1.0);

    result.up *= scale_;
    result.down *= scale_;
    return result;
}

double Pump::residual_charge(double vctrl) const
{
    PumpCurrents overlap = currents(reference_trim, vctrl);
    double measured = linear(charge_volts_, charge_, vctrl) * scale_;
    return measured - (overlap.up - overlap.down) * overlap_;
}

}  // namespace loopsim
