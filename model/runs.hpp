// ============================================================================
// runs.hpp  cold start and phase step runs of the loop
// ============================================================================
#pragma once

#include "params.hpp"
#include "trace.hpp"

#include <ostream>
#include <string>

namespace loopsim {

const double lock_error_limit = 50e-12;
const int    lock_clean_cycles = 20;

struct ColdStart {
    bool   locked    = false;
    bool   failed    = false;
    double lock_time = 0;
    double worst     = 0;   // largest |phase error| over the clean cycles before lock
    int    band      = 0;
    int    trim      = 0;
    double vctrl     = 0;
    double simulated = 0;
};

ColdStart run_coldstart(const Params& params, double max_time, std::ostream* trace);

struct StepRun {
    int    band;
    int    trim;
    double vctrl;
    double lead;          // reference ahead of the first compared fb edge, s
    long   cycles;
    double pump_scale = 1.0;
};

Trace run_step(const Params& params, const StepRun& run);

}  // namespace loopsim
