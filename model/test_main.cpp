// ============================================================================
// test_main.cpp  harness and runner for loopsim tests
// ============================================================================
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <unistd.h>
#include <utility>

namespace {

int passed = 0;
int failed = 0;

std::filesystem::path scratch_folder()
{
    static const std::filesystem::path folder = std::filesystem::temp_directory_path()
                                              / ("loopsim-tests-" + std::to_string(getpid()));
    return folder;
}

void record(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s\n", what.c_str());
}

}  // namespace

namespace check {

void that(bool condition, const std::string& what)
{
    record(condition, what);
}

void near(double actual, double expected, double tolerance, const std::string& what)
{
    char detail[96];
    std::snprintf(detail, sizeof detail, " (got %.9g, expected %.9g)", actual, expected);
    record(std::fabs(actual - expected) <= tolerance, what + detail);
}

void fails(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const std::exception&) {
        record(true, what);
        return;
    }
    record(false, what + " (did not fail)");
}

std::string scratch_file(const std::string& name, const std::string& text)
{
    std::filesystem::create_directories(scratch_folder());
    std::filesystem::path path = scratch_folder() / name;
    std::ofstream(path) << text;
    return path.string();
}

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace check

int main()
{
    const std::pair<const char*, void (*)()> groups[] = {
        {"params", params_tests}, {"filter", filter_tests}, {"analysis", analysis_tests}, {"loop", loop_tests},
        {"oscillator", oscillator_tests}, {"noise", noise_tests},
        {"modes", modes_tests}};

    // A group that throws stops there and counts as one failure
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            record(false, std::string(name) + " tests stopped: " + error.what());
        }
    }

    std::filesystem::remove_all(scratch_folder());
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
