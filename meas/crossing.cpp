// ============================================================================
// crossing.cpp  edge times, frequency and phase error
// ============================================================================
#include "crossing.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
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
std::vector<CycleError> cycle_errors(const std::vector<double>& reference,
                                     const std::vector<double>& feedback)
{
    std::vector<CycleError> cycles;
    if (reference.size() < 2 || feedback.empty())
        return cycles;

    double period = (reference.back() - reference.front()) / (reference.size() - 1);
    for (double t_ref : reference) {
        double offset = nearest(feedback, t_ref) - t_ref;
        if (std::fabs(offset) < period / 2)
            cycles.push_back({t_ref, offset});
    }
    return cycles;
}

PhaseError phase_error(const std::vector<double>& reference, const std::vector<double>& feedback,
                       int last)
{
    std::vector<CycleError> cycles = cycle_errors(reference, feedback);
    if (last < 1 || cycles.size() < static_cast<std::size_t>(last) + 1)
        throw std::runtime_error(std::to_string(cycles.size()) + " paired reference edges, "
                                 + std::to_string(last + 1) + " needed");

    PhaseError error{std::fabs(cycles.front().error), 0.0, 0.0, 0.0};
    double least = cycles.back().error;
    double most  = cycles.back().error;
    for (auto it = cycles.end() - last; it != cycles.end(); ++it) {
        error.lock = std::max(error.lock, std::fabs(it->error));
        error.mean += it->error / last;
        least = std::min(least, it->error);
        most  = std::max(most, it->error);
    }
    error.drift = most - least;
    return error;
}

// ----------------------------------------------------------------------------
// Division ratio
// ----------------------------------------------------------------------------
DivideCount divide_count(const std::vector<double>& clock, const std::vector<double>& feedback)
{
    if (feedback.size() < 2)
        throw std::runtime_error("only " + std::to_string(feedback.size())
                                 + " feedback edges, 2 needed");

    DivideCount count{0, std::numeric_limits<int>::max(), 0};
    for (std::size_t k = 1; k < feedback.size(); ++k) {
        auto first = std::lower_bound(clock.begin(), clock.end(), feedback[k - 1]);
        auto end   = std::lower_bound(clock.begin(), clock.end(), feedback[k]);
        int  edges = static_cast<int>(end - first);
        count.fewest = std::min(count.fewest, edges);
        count.most   = std::max(count.most, edges);
        ++count.periods;
    }
    return count;
}

// ----------------------------------------------------------------------------
// Mean of a waveform
// ----------------------------------------------------------------------------
double average(const std::vector<double>& time, const std::vector<double>& value,
               double from, double to)
{
    if (!(from < to) || time.empty() || from < time.front() || to > time.back())
        throw std::runtime_error("averaging window outside the record");

    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double t0 = std::max(time[i - 1], from);
        double t1 = std::min(time[i], to);
        if (t1 <= t0)
            continue;
        double slope = (value[i] - value[i - 1]) / (time[i] - time[i - 1]);
        double v0    = value[i - 1] + slope * (t0 - time[i - 1]);
        double v1    = value[i - 1] + slope * (t1 - time[i - 1]);
        area += (v0 + v1) / 2 * (t1 - t0);
    }
    return area / (to - from);
}
