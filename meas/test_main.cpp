// ============================================================================
// test_main.cpp  harness and runner for swarq-meas tests
// ============================================================================
#include "check.hpp"
#include "cli.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>
#include <utility>

namespace {

int passed = 0;
int failed = 0;

std::filesystem::path scratch_folder()
{
    static const std::filesystem::path folder = std::filesystem::temp_directory_path()
                                              / ("swarq-meas-tests-" + std::to_string(getpid()));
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

Result call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    return {status, out.str(), err.str()};
}

double figure(const std::string& text, const std::string& name)
{
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        if (line.compare(0, name.size() + 3, name + " = ") == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

}  // namespace check

int main()
{
    const std::pair<const char*, void (*)()> groups[] = {
        {"wave", wave_tests}, {"crossing", crossing_tests}, {"bands", band_tests}, {"cli", cli_tests}, {"phases", phase_tests}, {"spur", spur_tests},
        {"loopgain", loopgain_tests}, {"edgecount", edgecount_tests}};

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
