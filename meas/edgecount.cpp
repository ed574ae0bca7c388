// ============================================================================
// edgecount.cpp  missing and extra divider output edges
// ============================================================================
#include "edgecount.hpp"

#include <algorithm>
#include <stdexcept>
#include <string>

namespace {

int clocks_between(const std::vector<double>& clock, double from, double to)
{
    auto first = std::lower_bound(clock.begin(), clock.end(), from);
    auto end   = std::lower_bound(clock.begin(), clock.end(), to);
    return static_cast<int>(end - first);
}

// A stretch of n input edges with no output edge holds (n - 1) / divide
// missing edges. The input edge that makes an output edge comes just before
// it, so a whole stretch of divide input edges is still on time.
int missing_in(int clocks, int divide)
{
    return clocks > divide ? (clocks - 1) / divide : 0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Edge count
// ----------------------------------------------------------------------------
// Input edges are counted from the last output edge that was on time. An
// output edge that comes before divide input edges is extra and the count
// goes on, so a short pulse inside one period is one extra edge, not two.
// One that comes after more is counted as on time again after its missing
// edges, so a divider that slips phase shows one extra and one missing edge.
EdgeCount count_edges(const std::vector<double>& clock, const std::vector<double>& output,
                      int divide, double from, double to)
{
    if (divide < 1)
        throw std::runtime_error("division ratio " + std::to_string(divide) + " is not positive");
    if (!(from < to))
        throw std::runtime_error("empty counting window");
    if (!std::is_sorted(clock.begin(), clock.end()) || !std::is_sorted(output.begin(), output.end()))
        throw std::runtime_error("edge times out of order");

    EdgeCount count{0, 0, 0, clocks_between(clock, from, to)};
    if (count.clocks == 0)
        throw std::runtime_error("no input edges in the counting window");

    std::vector<double> edges;
    for (double t : output)
        if (t >= from && t < to)
            edges.push_back(t);

    double last = from;
    int    held = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        held += clocks_between(clock, last, edges[k]);
        last = edges[k];
        if (k == 0) {
            count.missing += missing_in(held, divide);
            held = 0;
        } else if (held < divide) {
            ++count.extra;
        } else {
            count.missing += missing_in(held, divide);
            if (held == divide)
                ++count.periods;
            held = 0;
        }
    }
    count.missing += missing_in(held + clocks_between(clock, last, to), divide);
    return count;
}
