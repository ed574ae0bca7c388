// ============================================================================
// cli.hpp  loopsim commands
// ============================================================================
#pragma once

#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace loopsim {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    int integer(const std::string& name) const;
};

Options parse_options(const std::vector<std::string>& words, const std::vector<std::string>& allowed);

// Runs one command line, prints figures to out, returns the exit status
int run_command(const std::vector<std::string>& words, std::ostream& out, std::ostream& err);

}  // namespace loopsim
