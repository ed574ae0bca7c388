// ============================================================================
// bands.hpp  band map, pushing and band pick
// ============================================================================
#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

struct Point {
    double volts;
    double hertz;
};

// Points of each band, sorted by voltage
using BandTable = std::map<int, std::vector<Point>>;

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

struct BandPick {
    int    band;
    double vtune;              // V
    double kvco;               // Hz/V, signed
};

BandTable parse_band_table(std::istream& in, const std::string& source);
BandTable read_band_table(const std::string& path);

BandMap  band_map(const BandTable& table, Window window);
double   pushing(const BandTable& table);
BandPick pick_band(const BandTable& table, double target, Window window);
