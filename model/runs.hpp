// ============================================================================
// runs.hpp  cold start and phase step runs of the loop
// ============================================================================
#pragma once

#include "params.hpp"
#include "trace.hpp"

#include <cmath>
#include <ostream>
#include <string>
#include <vector>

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
    double start_error = NAN;   // first fb edge after en_pfd less the nearest reference edge
};

// start_cycles is the divider's state when the oscillator starts, in
// oscillator cycles, which moves every fb edge against the reference
ColdStart run_coldstart(const Params& params, double max_time, std::ostream* trace, double start_cycles = 0);

// Cold starts with the divider's start state in equal steps over its period,
// so the reference meets fb at as many phases when the pump is enabled
std::vector<ColdStart> run_coldstart_phases(const Params& params, double max_time, int phases);

struct Relock {
    ColdStart first;               // the cold start before standby
    bool   slept       = false;    // en_vco fell after the standby write
    bool   locked      = false;
    bool   failed      = false;
    bool   searched    = false;    // the band left the kept one after the wake
    double relock_time = 0;        // wake to locked
    double worst       = 0;        // largest |phase error| over the clean cycles before the relock
    int    kept_band   = 0;
    int    band        = 0;
};

// Cold start to lock, standby for standby_time, wake, and on to lock again.
// The oscillator takes the tuning of asleep, when given, while in standby.
Relock run_relock(const Params& params, double standby_time, double max_time, const Params* asleep = nullptr);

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
