// ============================================================================
// analysis.cpp  linearised loop, bandwidth and phase margin
// ============================================================================
#include "analysis.hpp"

#include "filter.hpp"
#include "oscillator.hpp"
#include "pump.hpp"
#include "vtune_load.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace loopsim {

namespace {

const double pi            = 3.14159265358979323846;
const double scan_low_hz   = 1e3;
const double scan_high_hz  = 1e10;
const int    scan_per_dec  = 200;
const double lock_offset_v = 0.25;
const double gain_span_v   = 0.05;
const double target_hz     = 4.0e9;

// Bisection in log frequency for the point where level(f) crosses zero
double refine(const std::function<double(double)>& level, double low, double high)
{
    for (int i = 0; i < 80; ++i) {
        double mid = std::sqrt(low * high);
        if ((level(mid) > 0) == (level(low) > 0))
            low = mid;
        else
            high = mid;
    }
    return std::sqrt(low * high);
}

}  // namespace

// ----------------------------------------------------------------------------
// Loop figures
// ----------------------------------------------------------------------------
LoopFigures loop_figures(const std::function<std::complex<double>(double)>& open_loop)
{
    auto gain_level = [&](double f) { return std::log(std::abs(open_loop(f))); };
    auto closed_level = [&](double f) {
        std::complex<double> l = open_loop(f);
        return std::log(std::abs(l / (1.0 + l))) + 0.5 * std::log(2.0);
    };

    // Phase unwrapped from the bottom of the scan
    double step = std::pow(10.0, 1.0 / scan_per_dec);
    double phase = std::arg(open_loop(scan_low_hz));
    double previous_phase = phase;
    double unity = 0;
    double unity_phase = 0;
    double closed = 0;
    for (double f = scan_low_hz; f * step <= scan_high_hz; f *= step) {
        double next = f * step;
        double wrapped = std::arg(open_loop(next));
        double delta = std::remainder(wrapped - previous_phase, 2 * pi);
        previous_phase = wrapped;
        double next_phase = phase + delta;

        if (unity == 0 && gain_level(f) > 0 && gain_level(next) <= 0) {
            unity = refine(gain_level, f, next);
            double fraction = std::log(unity / f) / std::log(step);
            unity_phase = phase + fraction * delta;
        }
        if (closed == 0 && closed_level(f) > 0 && closed_level(next) <= 0)
            closed = refine(closed_level, f, next);
        phase = next_phase;
        if (unity > 0 && closed > 0)
            break;
    }
    if (unity == 0)
        throw std::runtime_error("open-loop gain has no unity crossing from 1 kHz to 10 GHz");
    if (closed == 0)
        throw std::runtime_error("closed loop has no -3 dB point from 1 kHz to 10 GHz");

    // Phase at crossover taken again directly, unwrapped near the scan's estimate
    double exact = std::arg(open_loop(unity));
    unity_phase = exact + 2 * pi * std::round((unity_phase - exact) / (2 * pi));
    return {unity, 180.0 + unity_phase * 180.0 / pi, closed};
}

// ----------------------------------------------------------------------------
// Logic tables
// ----------------------------------------------------------------------------
LogicTables read_tables(Logic& logic)
{
    LogicTables tables;
    logic.reset_cycles(4);
    tables.search_window = logic.read_now(reg::search_window);
    tables.target = logic.read_now(reg::target_low) + 256 * (logic.read_now(reg::target_high) & 1);
    for (int k = 0; k < 8; ++k) {
        int pair = logic.read_now(reg::trim_table + k);
        tables.trim_entry[2 * k] = pair & 0xF;
        tables.trim_entry[2 * k + 1] = (pair >> 4) & 0xF;
    }
    for (int band = 0; band < 16; ++band)
        tables.typical_count[band] = logic.read_now(reg::typical_count + band) + 256;
    if (tables.search_window <= 0)
        throw std::runtime_error("logic reads a search window of zero cycles");
    return tables;
}

int half_count(const Params& params, int search_window, double freq)
{
    // Both fbc edges are counted, so a window holds one half-count a fb period
    double window_s = search_window * 2.0 / params.f_ref;
    return static_cast<int>(std::lround(freq / params.n_div * window_s));
}

int table_band(const LogicTables& tables, int count)
{
    int best = 0;
    for (int band = 1; band < 16; ++band)
        if (std::abs(tables.typical_count[band] - count) < std::abs(tables.typical_count[best] - count))
            best = band;
    return best;
}

// ----------------------------------------------------------------------------
// Judged points
// ----------------------------------------------------------------------------
// K_VCO is the secant over 50 mV around the point, kept inside the lock
// region. At its edges the interpolant's own slope would lean on the window
// end 0.25 V further out, which the loop never reaches from there.
double lock_region_gain(const Oscillator& oscillator, const Params& params, int band, double vtune)
{
    double mid = params.mid_control();
    double low = std::max(vtune - 0.5 * gain_span_v, mid - lock_offset_v);
    double high = std::min(vtune + 0.5 * gain_span_v, mid + lock_offset_v);
    if (high - low < 0.25 * gain_span_v)
        throw std::runtime_error("judged point outside the lock region");
    return (oscillator.frequency(band, high) - oscillator.frequency(band, low)) / (high - low);
}

// Control voltage at which a band runs at the target, by bisection over
// the window; the band must bracket the target there
double target_voltage(const Oscillator& oscillator, int band, double low, double high)
{
    double below = oscillator.frequency(band, low) - target_hz;
    if (below * (oscillator.frequency(band, high) - target_hz) > 0)
        throw std::runtime_error("band " + std::to_string(band) + " does not reach the target");
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        double miss = oscillator.frequency(band, mid) - target_hz;
        if ((miss > 0) == (below > 0)) {
            low = mid;
            below = miss;
        } else {
            high = mid;
        }
    }
    return 0.5 * (low + high);
}

// The detector acts on average half a reference period after the phase it
// compares, and its own delay comes on top.
double detector_delay(const Params& params)
{
    return 0.5 * params.ref_period() + params.pfd_delay;
}

LinearLoop linear_loop(const Params& params, int band, double vtune, int trim)
{
    Oscillator oscillator(params);
    Pump pump(params);
    PumpCurrents currents = pump.currents(trim, vtune);
    VtuneLoad load = vtune_load_at(params, vtune);
    double icp = 0.5 * (currents.up + currents.down) * pump.small_signal_ratio();
    return {lock_region_gain(oscillator, params, band, vtune), icp,
            detector_delay(params), static_cast<double>(params.n_div), tuning_lag_at(params, vtune),
            params.filter, load, Filter(params.filter, load, 1.0, 0.0)};
}

std::complex<double> LinearLoop::vtune_to_phase(std::complex<double> s) const
{
    return 2 * pi * kvco * lag_factor(lag, s) / s;
}

std::complex<double> LinearLoop::open_loop(double freq) const
{
    std::complex<double> s(0, 2 * pi * freq);
    return icp / (2 * pi) * filter.transimpedance(s) * vtune_to_phase(s) / n * std::exp(-s * delay);
}

Analysis analyse(const Params& params, const LogicTables& tables)
{
    Oscillator oscillator(params);

    Analysis result;
    result.delay = detector_delay(params);

    // Trim the logic applies after the search, the entry of the band whose
    // typical count is nearest the target, whatever band the search keeps
    int logic_trim = tables.trim_entry[table_band(tables, tables.target)];

    auto judge = [&](int band, double vtune, int trim) {
        JudgedPoint point{};
        point.band = band;
        point.vtune = vtune;
        point.freq = oscillator.frequency(band, vtune);
        point.count = half_count(params, tables.search_window, point.freq);
        point.table_band = table_band(tables, point.count);
        point.trim = trim >= 0 ? trim : tables.trim_entry[point.table_band];
        LinearLoop loop = linear_loop(params, band, vtune, point.trim);
        point.kvco = loop.kvco;
        point.icp = loop.icp;
        point.figures = loop_figures([&](double f) { return loop.open_loop(f); });
        result.points.push_back(point);
    };

    double mid = params.mid_control();
    for (int band = 0; band < 16; ++band) {
        if (params.mid_only[band])
            continue;
        judge(band, mid, -1);
        double low = oscillator.frequency(band, params.window_low);
        double high = oscillator.frequency(band, params.window_high);
        if (low <= target_hz && high >= target_hz) {
            judge(band, mid - lock_offset_v, -1);
            judge(band, mid + lock_offset_v, -1);
            double at = target_voltage(oscillator, band, params.window_low, params.window_high);
            if (std::abs(at - mid) <= lock_offset_v)
                judge(band, at, logic_trim);
        }
    }
    return result;
}

std::string describe(const JudgedPoint& point)
{
    char line[400];
    std::snprintf(line, sizeof line,
                  "band %2d  vtune %.3f  freq_ghz %.5f  count %3d  table_band %2d  trim %2d  "
                  "kvco_mhz_per_v %7.2f  icp_ua %6.1f  bw_mhz %.3f  pm_deg %.2f  bw3db_mhz %.3f",
                  point.band, point.vtune, point.freq * 1e-9, point.count, point.table_band, point.trim,
                  point.kvco * 1e-6, point.icp * 1e6, point.figures.unity_hz * 1e-6,
                  point.figures.margin_deg, point.figures.closed_3db_hz * 1e-6);
    return line;
}

}  // namespace loopsim
