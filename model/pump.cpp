// ============================================================================
// pump.cpp  charge pump currents from the corner tables
// ============================================================================
#include "pump.hpp"

#include "interpolate.hpp"
#include "modes.hpp"

#include <algorithm>

namespace loopsim {

namespace {

const int    reference_trim = 8;
const double small_lead     = 100e-12;   // reach of the small-signal slope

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

    // The offset table is read at the current of the 125 MHz mode, so the
    // mode's ratio is applied after it
    if (!params.offset_charge.empty())
        read_offsets(params);
    mode_ratio_ = pump_ratio(params);
}

// Offset table as ratios to the table current of its own trim and vctrl
void Pump::read_offsets(const Params& params)
{
    PumpCurrents measured = currents(params.offset_trim, params.offset_vctrl);
    double moment = 0;
    double weight = 0;
    for (const auto& point : params.offset_charge) {
        double side = point.lead > 0 ? measured.up : measured.down;
        offset_leads_.push_back(point.lead);
        offset_ratios_.push_back(point.charge / (side * point.lead));
        if (std::abs(point.lead) <= small_lead * (1 + 1e-9)) {
            moment += point.lead * point.charge;
            weight += point.lead * point.lead;
        }
    }
    if (weight > 0)
        small_ratio_ = moment / weight / (0.5 * (measured.up + measured.down));
}

double Pump::offset_correction(int trim, double vctrl, double lead) const
{
    if (offset_leads_.empty() || lead == 0)
        return 0.0;

    // Ratio held at the outer points and at the smallest lead of each sign
    std::vector<double> leads;
    std::vector<double> ratios;
    for (size_t k = 0; k < offset_leads_.size(); ++k)
        if ((offset_leads_[k] > 0) == (lead > 0)) {
            leads.push_back(std::abs(offset_leads_[k]));
            ratios.push_back(offset_ratios_[k]);
        }
    if (leads.front() > leads.back()) {
        std::reverse(leads.begin(), leads.end());
        std::reverse(ratios.begin(), ratios.end());
    }
    double ratio = linear(leads, ratios, std::clamp(std::abs(lead), leads.front(), leads.back()));
    PumpCurrents now = currents(trim, vctrl);
    double side = lead > 0 ? now.up : now.down;
    return (ratio - 1) * side * lead;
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

    result.up *= scale_ * mode_ratio_;
    result.down *= scale_ * mode_ratio_;
    return result;
}

double Pump::residual_charge(double vctrl) const
{
    PumpCurrents overlap = currents(reference_trim, vctrl);
    double measured = linear(charge_volts_, charge_, vctrl) * scale_ * mode_ratio_;
    return measured - (overlap.up - overlap.down) * overlap_;
}

}  // namespace loopsim
