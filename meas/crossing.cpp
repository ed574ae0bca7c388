// ============================================================================
// crossing.cpp  edge times, frequency and phase error
// ============================================================================
#include "crossing.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

// ----------------------------------------------------------------------------
// Level crossings
// ----------------------------------------------------------------------------
// A sample equal to the level counts as above it, so a waveform that only
// touches the level gives one rising and one falling edge, never one alone.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double from, double to)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool was_above = value[i - 1] >= level;
        bool is_above  = value[i] >= level;
        bool wanted    = edge == Edge::rise ? (!was_above && is_above) : (was_above && !is_above);
        if (!wanted)
            continue;

        double t = time[i - 1]
                 + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1]);
        if (t >= from && t <= to)
            edges.push_back(t);
    }
    return edges;
}

// ----------------------------------------------------------------------------
// Frequency
// ----------------------------------------------------------------------------
double frequency(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw std::runtime_error("only " + std::to_string(rising.size())
                                 + " rising edges in the window, 3 needed");
    return (rising.size() - 1) / (rising.back() - rising.front());
}

// ----------------------------------------------------------------------------
// Phase error
// ----------------------------------------------------------------------------
namespace {

double nearest(const std::vector<double>& sorted, double t)
{
    auto after = std::lower_bound(sorted.begin(), sorted.end(), t);
    if (after == sorted.begin())
        return *after;
    if (after == sorted.end())
        return sorted.back();
    double before = *(after - 1);
    return t - before <= *after - t ? before : *after;
}

}  // namespace

// A reference edge is paired only when the nearest feedback edge lies within
// half a mean reference period, so an edge the record cut off is not taken
// from the neighbouring cycle.
PhaseError phase_error(const std::vector<double>& reference, const std::vector<double>& feedback,
                       int last)
{
    std::vector<double> offsets;
    if (reference.size() >= 2 && !feedback.empty()) {
        double period = (reference.back() - reference.front()) / (reference.size() - 1);
        for (double t_ref : reference) {
            double offset = nearest(feedback, t_ref) - t_ref;
            if (std::fabs(offset) < period / 2)
                offsets.push_back(offset);
        }
    }
    if (last < 1 || offsets.size() < static_cast<std::size_t>(last) + 1)
        throw std::runtime_error(std::to_string(offsets.size()) + " paired reference edges, "
                                 + std::to_string(last + 1) + " needed");

    PhaseError error{std::fabs(offsets.front()), 0.0, 0.0};
    for (auto it = offsets.end() - last; it != offsets.end(); ++it) {
        error.lock = std::max(error.lock, std::fabs(*it));
        error.mean += *it / last;
    }
    return error;
}
