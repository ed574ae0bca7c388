// ============================================================================
// trace.cpp  per-cycle phase error traces and their comparison
// ============================================================================
#include "trace.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace loopsim {

Trace parse_trace(const std::string& text, const std::string& source)
{
    Trace trace;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        std::string body = raw.substr(0, raw.find('#'));
        if (body.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        std::istringstream words(body);
        std::string cycle_text, time_text, error_text, extra;
        words >> cycle_text >> time_text >> error_text;
        auto where = source + ":" + std::to_string(number) + ": ";
        if (error_text.empty() || (words >> extra))
            throw std::runtime_error(where + "expected 'cycle ref_time_s error_s'");

        size_t used_cycle = 0, used_time = 0, used_error = 0;
        long cycle = 0;
        double ref_time = 0, error = 0;
        try {
            cycle = std::stol(cycle_text, &used_cycle);
            ref_time = std::stod(time_text, &used_time);
            error = std::stod(error_text, &used_error);
        } catch (const std::exception&) {
            throw std::runtime_error(where + "not a number");
        }
        if (used_cycle != cycle_text.size() || used_time != time_text.size()
            || used_error != error_text.size() || !std::isfinite(ref_time) || !std::isfinite(error))
            throw std::runtime_error(where + "not a number");
        if (!trace.emplace(cycle, TraceLine{ref_time, error}).second)
            throw std::runtime_error(where + "cycle " + std::to_string(cycle) + " repeated");
    }
    if (trace.empty())
        throw std::runtime_error(source + ": no cycles");
    return trace;
}

Trace read_trace(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read trace " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_trace(text.str(), path);
}

void write_trace(const std::string& path, const Trace& trace)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << "# cycle ref_time_s error_s (loopsim step)\n";
    file << std::setprecision(12);
    for (const auto& [cycle, line] : trace)
        file << cycle << " " << line.ref_time << " " << line.error << "\n";
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

double model_error_pct(const Trace& transistor, const Trace& model, long cycles)
{
    auto first = transistor.find(0);
    if (first == transistor.end() || model.find(0) == model.end())
        throw std::runtime_error("both traces must hold cycle 0");
    double start = std::abs(first->second.error);
    if (!(start > 0))
        throw std::runtime_error("transistor error at cycle 0 is zero, so nothing scales the comparison");

    double worst = 0;
    long common = 0;
    for (const auto& [cycle, line] : transistor) {
        if (cycle < 0 || (cycles > 0 && cycle >= cycles))
            continue;
        auto other = model.find(cycle);
        if (other == model.end())
            continue;
        ++common;
        worst = std::max(worst, std::abs(line.error - other->second.error));
    }
    if (common < 2)
        throw std::runtime_error("traces share fewer than 2 cycles");
    return worst / start * 100;
}

}  // namespace loopsim
