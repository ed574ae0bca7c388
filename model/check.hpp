// ============================================================================
// check.hpp  small test harness for loopsim
// ============================================================================
#pragma once

#include <functional>
#include <string>

namespace check {

void that(bool condition, const std::string& what);
void near(double actual, double expected, double tolerance, const std::string& what);
void fails(const std::function<void()>& action, const std::string& what);

std::string scratch_file(const std::string& name, const std::string& text);
std::string read_file(const std::string& path);

// Synthetic corner written by tests/cases/model/make_synthetic.py
const char* const synthetic = "tests/cases/model/synthetic.txt";

}  // namespace check

void params_tests();
void filter_tests();
void analysis_tests();
void loop_tests();
void noise_tests();
void oscillator_tests();
void modes_tests();
