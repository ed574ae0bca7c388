// ============================================================================
// wave.cpp  ngspice wrdata waveform reader
// ============================================================================
#include "wave.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace {

// ----------------------------------------------------------------------------
// Line handling
// ----------------------------------------------------------------------------
bool is_blank_or_comment(const std::string& line)
{
    for (char c : line) {
        if (c == '#')
            return true;
        if (!std::isspace(static_cast<unsigned char>(c)))
            return false;
    }
    return true;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    for (std::string field; stream >> field;)
        fields.push_back(field);
    return fields;
}

// Parses in place with strtod, because a long transient has millions of rows.
std::vector<double> parse_row(const std::string& line, const std::string& where)
{
    std::vector<double> values;
    const char* cursor = line.c_str();
    while (true) {
        while (std::isspace(static_cast<unsigned char>(*cursor)))
            ++cursor;
        if (*cursor == '\0')
            return values;
        char* end = nullptr;
        double value = std::strtod(cursor, &end);
        bool separated = *end == '\0' || std::isspace(static_cast<unsigned char>(*end));
        if (end == cursor || !separated || !std::isfinite(value))
            throw std::runtime_error(where + ": not a number");
        values.push_back(value);
        cursor = end;
    }
}

// ----------------------------------------------------------------------------
// Column lookup
// ----------------------------------------------------------------------------
std::string node_name(std::string name)
{
    for (char& c : name)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (name.size() > 3 && name.compare(0, 2, "v(") == 0 && name.back() == ')')
        name = name.substr(2, name.size() - 3);
    return name;
}

// Accepts outp for a column v(outp) and the reverse, since wrdata writes the
// vector name exactly as the deck requested it.
std::size_t find_column(const std::vector<std::string>& header, const std::string& signal,
                        const std::string& source)
{
    for (std::size_t i = 1; i < header.size(); ++i)
        if (header[i] == signal)
            return i;
    for (std::size_t i = 1; i < header.size(); ++i)
        if (node_name(header[i]) == node_name(signal))
            return i;
    throw std::runtime_error(source + ": no column " + signal);
}

}  // namespace

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------
Waveform parse_waveform(std::istream& in, const std::string& source,
                        const std::vector<std::string>& signals)
{
    std::string line;
    int number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(in, line)) {
        ++number;
        if (!is_blank_or_comment(line))
            header = split(line);
    }
    if (header.size() < 2)
        throw std::runtime_error(source + ": empty file or no header");

    std::vector<std::size_t> index;
    for (const std::string& signal : signals)
        index.push_back(find_column(header, signal, source));

    Waveform wave;
    wave.columns.resize(signals.size());
    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line))
            continue;
        std::string where = source + ":" + std::to_string(number);
        std::vector<double> row = parse_row(line, where);
        if (row.size() != header.size())
            throw std::runtime_error(where + ": " + std::to_string(row.size()) + " fields, header has "
                                     + std::to_string(header.size()));
        wave.time.push_back(row[0]);
        for (std::size_t k = 0; k < index.size(); ++k)
            wave.columns[k].push_back(row[index[k]]);
    }
    if (wave.time.empty())
        throw std::runtime_error(source + ": no data rows");
    return wave;
}

Waveform read_waveform(const std::string& path, const std::vector<std::string>& signals)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    return parse_waveform(file, path, signals);
}

std::vector<double> difference(const std::vector<double>& plus, const std::vector<double>& minus)
{
    std::vector<double> result(plus.size());
    for (std::size_t i = 0; i < plus.size(); ++i)
        result[i] = plus[i] - minus[i];
    return result;
}
