// ============================================================================
// edgecount.hpp  missing and extra divider output edges
// ============================================================================
#pragma once

#include <vector>

struct EdgeCount {
    int periods;   // output periods that held exactly the ratio
    int missing;
    int extra;
    int clocks;    // input edges in the window
};

EdgeCount count_edges(const std::vector<double>& clock, const std::vector<double>& output,
                      int divide, double from, double to);
