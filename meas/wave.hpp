// ============================================================================
// wave.hpp  ngspice wrdata waveform reader
// ============================================================================
#pragma once

#include <istream>
#include <string>
#include <vector>

struct Waveform {
    std::vector<double>              time;
    std::vector<std::vector<double>> columns;
};

Waveform parse_waveform(std::istream& in, const std::string& source,
                        const std::vector<std::string>& signals);
Waveform read_waveform(const std::string& path, const std::vector<std::string>& signals);

std::vector<double> difference(const std::vector<double>& plus, const std::vector<double>& minus);
