// ============================================================================
// crossing.hpp  edge times, frequency and phase error
// ============================================================================
#pragma once

#include <limits>
#include <vector>

enum class Edge { rise, fall };

struct CycleError {
    double reference;  // s, reference edge time
    double error;      // s, feedback edge minus reference edge
};

struct PhaseError {
    double start;  // s, absolute
    double lock;   // s, absolute
    double mean;   // s, positive when feedback lags
    double drift;  // s, largest minus least offset of the lock window
};

struct DivideCount {
    int periods;  // feedback periods with clock edges counted
    int fewest;
    int most;
};

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge,
                              double from = -std::numeric_limits<double>::infinity(),
                              double to   = std::numeric_limits<double>::infinity());

double     frequency(const std::vector<double>& rising);
double     average(const std::vector<double>& time, const std::vector<double>& value,
                   double from, double to);

std::vector<CycleError> cycle_errors(const std::vector<double>& reference,
                                     const std::vector<double>& feedback);
PhaseError phase_error(const std::vector<double>& reference, const std::vector<double>& feedback,
                       int last);
DivideCount divide_count(const std::vector<double>& clock, const std::vector<double>& feedback);
