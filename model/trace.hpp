// ============================================================================
// trace.hpp  per-cycle phase error traces and their comparison
// ============================================================================
#pragma once

#include <map>
#include <string>

namespace loopsim {

struct TraceLine {
    double ref_time;
    double error;
};

using Trace = std::map<long, TraceLine>;

// "cycle ref_time_s error_s" a line, '#' starts a comment
Trace read_trace(const std::string& path);
Trace parse_trace(const std::string& text, const std::string& source);
void  write_trace(const std::string& path, const Trace& trace);

// max over common cycles of |eA(k) - eB(k)| / |eA(0)| in percent
double model_error_pct(const Trace& transistor, const Trace& model, long cycles);

}  // namespace loopsim
