// ============================================================================
// bands.hpp  band map, pushing and band pick
// ============================================================================
#pragma once

#include <istream>
#include <map>
#include <string>
#include <utility>
#include <vector>

struct Point {
    double volts;
    double hertz;
};

// Points of each band, sorted by voltage
using BandTable = std::map<int, std::vector<Point>>;

// Supply points of each band and control voltage, sorted by supply
using PushingTable = std::map<std::pair<int, double>, std::vector<Point>>;

struct Window {
    double low;
    double high;
};

struct BandMap {
    double fmin;               // Hz
    double fmax;               // Hz
    bool   has_pairs;          // false with a single band
    double overlap_min_pct;
    double kvco_min;           // Hz/V
    double kvco_flatness_pct;
};

// Supply pushing at one band and control voltage
struct Pushing {
    int    band;
    double vtune;              // V
    double slope;              // Hz/V, signed
};

struct BandPick {
    int    band;
    double vtune;              // V
    double kvco;               // Hz/V, signed
};

BandTable    parse_band_table(std::istream& in, const std::string& source);
BandTable    read_band_table(const std::string& path);
PushingTable parse_pushing_table(std::istream& in, const std::string& source);
PushingTable read_pushing_table(const std::string& path);

BandMap              band_map(const BandTable& table, Window window);
std::vector<Pushing> pushing_points(const PushingTable& table);
Pushing              worst_pushing(const PushingTable& table);
BandPick             pick_band(const BandTable& table, double target, Window window);
