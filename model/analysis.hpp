// ============================================================================
// analysis.hpp  linearised loop, bandwidth and phase margin
// ============================================================================
#pragma once

#include "filter.hpp"
#include "logic.hpp"
#include "oscillator.hpp"
#include "params.hpp"
#include "vtune_load.hpp"

#include <array>
#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace loopsim {

struct LoopFigures {
    double unity_hz;     // open-loop unity-gain frequency
    double margin_deg;   // phase margin there
    double closed_3db_hz;
};

// Works on any open-loop gain given as a function of frequency in Hz
LoopFigures loop_figures(const std::function<std::complex<double>(double)>& open_loop);

// Tables the logic holds after reset, read over APB
struct LogicTables {
    int search_window = 0;
    int target        = 0;
    std::array<int, 16> trim_entry    = {};
    std::array<int, 16> typical_count = {};
};

LogicTables read_tables(Logic& logic);

// Half-counts of fbc a search window holds at an oscillator frequency
int half_count(const Params& params, int search_window, double freq);

// Band whose typical count is nearest, ties to the lower band
int table_band(const LogicTables& tables, int count);

struct JudgedPoint {
    int    band;
    double vtune;
    double freq;
    int    count;
    int    table_band;
    int    trim;
    double kvco;
    double icp;
    LoopFigures figures;
};

// Linearised loop at one band, control voltage and trim
struct LinearLoop {
    double       kvco;    // Hz/V
    double       icp;
    double       delay;
    double       n;
    TuningLag    lag;
    FilterValues values;
    VtuneLoad    load;
    Filter       filter;

    // Output phase per volt at vtune, 2 pi K_VCO times the lag over s
    std::complex<double> vtune_to_phase(std::complex<double> s) const;
    std::complex<double> open_loop(double freq) const;
};

LinearLoop linear_loop(const Params& params, int band, double vtune, int trim);

struct Analysis {
    double delay;
    std::vector<JudgedPoint> points;
};

// Every band at mid control with the trim of its own frequency, and the bands
// that reach the target also at mid control +- 0.25 V, and at their target
// voltage with the trim the logic applies
Analysis analyse(const Params& params, const LogicTables& tables);

double target_voltage(const Oscillator& oscillator, int band, double low, double high);

std::string describe(const JudgedPoint& point);

}  // namespace loopsim
