// ============================================================================
// bands.cpp  band map, pushing and band pick
// ============================================================================
#include "bands.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace {

const double tolerance_v   = 1e-3;
const int    fine_points   = 6;
const double middle_margin = 0.1;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------
std::string band_name(int band)
{
    return "band " + std::to_string(band);
}

bool inside(double volts, Window window)
{
    return volts >= window.low - tolerance_v && volts <= window.high + tolerance_v;
}

std::vector<Point> points_inside(const std::vector<Point>& points, Window window)
{
    std::vector<Point> kept;
    for (const Point& p : points)
        if (inside(p.volts, window))
            kept.push_back(p);
    return kept;
}

double slope(const Point& a, const Point& b)
{
    return (b.hertz - a.hertz) / (b.volts - a.volts);
}

bool parse_number(const std::string& field, double& value)
{
    std::istringstream stream(field);
    return (stream >> value) && stream.peek() == EOF && std::isfinite(value);
}

std::vector<double> parse_fields(const std::string& line, const std::string& where)
{
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<double> values;
    for (std::string field; stream >> field;) {
        double value = 0.0;
        if (!parse_number(field, value))
            throw std::runtime_error(where + ": not a number: " + field);
        values.push_back(value);
    }
    return values;
}

// ----------------------------------------------------------------------------
// Band range at the window ends
// ----------------------------------------------------------------------------
struct Range {
    double low;
    double high;
};

Range window_range(int band, const std::vector<Point>& points, Window window)
{
    std::vector<Point> kept = points_inside(points, window);
    if (kept.size() < 2)
        throw std::runtime_error(band_name(band) + " has fewer than 2 points in the window");
    if (std::fabs(kept.front().volts - window.low) > tolerance_v
        || std::fabs(kept.back().volts - window.high) > tolerance_v)
        throw std::runtime_error(band_name(band) + " has no point at one end of the window");

    double a = kept.front().hertz;
    double b = kept.back().hertz;
    return {std::min(a, b), std::max(a, b)};
}

double overlap_pct(Range a, Range b)
{
    double shared   = std::min(a.high, b.high) - std::max(a.low, b.low);
    double smallest = std::min(a.high - a.low, b.high - b.low);
    if (shared <= 0.0 || smallest <= 0.0)
        return 0.0;
    return 100.0 * shared / smallest;
}

// ----------------------------------------------------------------------------
// Gain slopes in the middle of the window
// ----------------------------------------------------------------------------
std::vector<double> middle_slopes(int band, const std::vector<Point>& points, Window window)
{
    double margin = middle_margin * (window.high - window.low);
    Window middle{window.low + margin, window.high - margin};

    std::vector<double> slopes;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (inside(points[i - 1].volts, middle) && inside(points[i].volts, middle))
            slopes.push_back(std::fabs(slope(points[i - 1], points[i])));
    if (slopes.empty())
        throw std::runtime_error(band_name(band) + " has no two points in the middle of the window");
    return slopes;
}

}  // namespace

// ----------------------------------------------------------------------------
// Table readers
// ----------------------------------------------------------------------------
namespace {

std::vector<std::vector<double>> parse_rows(std::istream& in, const std::string& source, std::size_t columns)
{
    std::vector<std::vector<double>> rows;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string where = source + ":" + std::to_string(number);
        std::vector<double> fields = parse_fields(line, where);
        if (fields.empty())
            continue;
        if (fields.size() != columns)
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, "
                                     + std::to_string(columns) + " expected");
        if (fields[0] != std::floor(fields[0]) || fields[0] < 0)
            throw std::runtime_error(where + ": band is not a whole number");
        rows.push_back(fields);
    }
    if (rows.empty())
        throw std::runtime_error(source + ": no rows");
    return rows;
}

void sort_unique(std::vector<Point>& points, const std::string& what)
{
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.volts < b.volts; });
    for (std::size_t i = 1; i < points.size(); ++i)
        if (points[i].volts == points[i - 1].volts)
            throw std::runtime_error(what + " repeats a voltage");
}

std::string pushing_name(const std::pair<int, double>& key)
{
    std::ostringstream name;
    name << band_name(key.first) << " at " << key.second << " V";
    return name.str();
}

}  // namespace

BandTable parse_band_table(std::istream& in, const std::string& source)
{
    BandTable table;
    for (const std::vector<double>& row : parse_rows(in, source, 3))
        table[static_cast<int>(row[0])].push_back({row[1], row[2]});
    for (auto& [band, points] : table)
        sort_unique(points, source + ": " + band_name(band));
    return table;
}

BandTable read_band_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    return parse_band_table(file, path);
}

// Rows are band, control voltage, supply and frequency
PushingTable parse_pushing_table(std::istream& in, const std::string& source)
{
    PushingTable table;
    for (const std::vector<double>& row : parse_rows(in, source, 4))
        table[{static_cast<int>(row[0]), row[1]}].push_back({row[2], row[3]});
    for (auto& [key, points] : table)
        sort_unique(points, source + ": " + pushing_name(key));
    return table;
}

PushingTable read_pushing_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    return parse_pushing_table(file, path);
}

// ----------------------------------------------------------------------------
// Band map
// ----------------------------------------------------------------------------
BandMap band_map(const BandTable& table, Window window)
{
    BandMap map{std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity(),
                false, std::numeric_limits<double>::infinity(),
                std::numeric_limits<double>::infinity(), 0.0};

    // Range and overlap
    std::optional<Range> previous;
    for (const auto& [band, points] : table) {
        Range range = window_range(band, points, window);
        map.fmin = std::min(map.fmin, range.low);
        map.fmax = std::max(map.fmax, range.high);
        if (previous) {
            map.has_pairs       = true;
            map.overlap_min_pct = std::min(map.overlap_min_pct, overlap_pct(*previous, range));
        }
        previous = range;
    }

    // Gain of the fine-step bands
    bool any_fine = false;
    for (const auto& [band, points] : table) {
        if (points.size() < static_cast<std::size_t>(fine_points))
            continue;
        any_fine = true;
        std::vector<double> slopes = middle_slopes(band, points, window);
        auto [kmin, kmax] = std::minmax_element(slopes.begin(), slopes.end());
        map.kvco_min          = std::min(map.kvco_min, *kmin);
        map.kvco_flatness_pct = std::max(map.kvco_flatness_pct,
                                         100.0 * (*kmax - *kmin) / (*kmax + *kmin));
    }
    if (!any_fine)
        throw std::runtime_error("no band has " + std::to_string(fine_points) + " control points");
    return map;
}

// ----------------------------------------------------------------------------
// Supply pushing
// ----------------------------------------------------------------------------
std::vector<Pushing> pushing_points(const PushingTable& table)
{
    std::vector<Pushing> found;
    for (const auto& [key, points] : table) {
        if (points.size() != 2)
            throw std::runtime_error(pushing_name(key) + " has " + std::to_string(points.size())
                                     + " supply values, 2 expected");
        found.push_back({key.first, key.second, slope(points[0], points[1])});
    }
    if (found.empty())
        throw std::runtime_error("no pushing points");
    return found;
}

// Largest magnitude, the first of equals kept
Pushing worst_pushing(const PushingTable& table)
{
    std::vector<Pushing> found = pushing_points(table);
    Pushing worst = found.front();
    for (const Pushing& p : found)
        if (std::fabs(p.slope) > std::fabs(worst.slope))
            worst = p;
    return worst;
}

// ----------------------------------------------------------------------------
// Band pick
// ----------------------------------------------------------------------------
BandPick pick_band(const BandTable& table, double target, Window window)
{
    double middle   = (window.low + window.high) / 2;
    double distance = std::numeric_limits<double>::infinity();
    BandPick pick{-1, 0.0, 0.0};

    for (const auto& [band, points] : table) {
        for (std::size_t i = 1; i < points.size(); ++i) {
            const Point& a = points[i - 1];
            const Point& b = points[i];
            bool spans = std::min(a.hertz, b.hertz) <= target && target <= std::max(a.hertz, b.hertz);
            if (!spans || a.hertz == b.hertz)
                continue;

            double vtune = a.volts + (target - a.hertz) / slope(a, b);
            if (inside(vtune, window) && std::fabs(vtune - middle) < distance) {
                distance = std::fabs(vtune - middle);
                pick     = {band, vtune, slope(a, b)};
            }
        }
    }
    if (pick.band < 0)
        throw std::runtime_error("no band reaches the target inside the window");
    return pick;
}
