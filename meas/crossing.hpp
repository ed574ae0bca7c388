// ============================================================================
// crossing.hpp  edge times, frequency and phase error
// ============================================================================
#pragma once

#include <limits>
#include <vector>

enum class Edge { rise, fall };

struct PhaseError {
    double start;  // s, absolute
    double lock;   // s, absolute
    double mean;   // s, positive when feedback lags
};

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge,
                              double from = -std::numeric_limits<double>::infinity(),
                              double to   = std::numeric_limits<double>::infinity());

double     frequency(const std::vector<double>& rising);
PhaseError phase_error(const std::vector<double>& reference, const std::vector<double>& feedback,
                       int last);
