// ============================================================================
// check.hpp  small test harness for swarq-meas
// ============================================================================
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace check {

void that(bool condition, const std::string& what);
void near(double actual, double expected, double tolerance, const std::string& what);
void fails(const std::function<void()>& action, const std::string& what);

// Writes text to a file in the test's own scratch folder and returns its path
std::string scratch_file(const std::string& name, const std::string& text);

// One swarq-meas command run in process, and a "name = value" figure it printed
struct Result {
    int         status;
    std::string out;
    std::string err;
};

Result call(const std::vector<std::string>& args);
double figure(const std::string& text, const std::string& name);

}  // namespace check

void wave_tests();
void crossing_tests();
void band_tests();
void cli_tests();
void phase_tests();
void spur_tests();
void loopgain_tests();
void edgecount_tests();
