// ============================================================================
// test_noise.cpp  tests of the noise shaping and jitter integration
// ============================================================================
#include "check.hpp"
#include "cli.hpp"
#include "noise.hpp"

#include <cmath>
#include <sstream>

using namespace loopsim;

namespace {

const double pi        = 3.14159265358979323846;
const double carrier   = 4.0e9;
const double boltzmann = 1.380649e-23;

const char* const noise_text =
    "band          7\n"
    "vtune         0.9000\n"
    "trim          8\n"
    "vco_white     2.5\n"
    "vco_flicker   600\n"
    "pump_noise    1e4 1e-22 2e-22 4e-23 6e-23 2e-24\n"
    "pump_noise    1e6 4e-24 6e-24 2e-24 3e-24 1e-25\n"
    "pump_noise    1e8 1e-25 2e-25 3e-25 4e-25 1e-26\n";

// Sum of the groups at 10 kHz
const double pump_low = 1e-22 + 2e-22 + 4e-23 + 6e-23 + 2e-24;

std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    std::string out = text;
    out.replace(out.find(from), from.size(), to);
    return out;
}

}  // namespace

void noise_tests()
{
    // ------------------------------------------------------------------------
    // Integration against closed forms
    // ------------------------------------------------------------------------
    double flat = integrated_jitter([](double) { return 1e-12; }, jitter_low_hz, jitter_high_hz, carrier);
    double flat_expected = std::sqrt(2 * 1e-12 * (jitter_high_hz - jitter_low_hz)) / (2 * pi * carrier);
    check::near(flat, flat_expected, 1e-5 * flat_expected, "flat L(f) integrates in closed form");

    auto slope = [](double f) { return 2.5 / (f * f); };
    double falling = integrated_jitter(slope, jitter_low_hz, jitter_high_hz, carrier);
    double falling_expected = std::sqrt(2 * 2.5 * (1 / jitter_low_hz - 1 / jitter_high_hz)) / (2 * pi * carrier);
    check::near(falling, falling_expected, 1e-5 * falling_expected, "1/f^2 L(f) integrates in closed form");

    double doubled = integrated_jitter([&](double f) { return 2 * slope(f); }, jitter_low_hz, jitter_high_hz, carrier);
    check::near(doubled, std::sqrt(2.0) * falling, 1e-9, "twice the noise gives root two the jitter");
    check::fails([] { integrated_jitter([](double) { return -1e-12; }, 1e4, 1e6, carrier); },
                 "negative phase noise fails");
    check::fails([] { integrated_jitter([](double) { return std::nan(""); }, 1e4, 1e6, carrier); },
                 "phase noise nan fails");
    check::fails([] { integrated_jitter([](double) { return 1e-12; }, 1e6, 1e4, carrier); },
                 "reversed band fails");

    // ------------------------------------------------------------------------
    // Reference crystal
    // ------------------------------------------------------------------------
    check::near(10 * std::log10(reference_noise(10e3)), -129.957, 1e-3, "crystal at 10 kHz");
    check::near(10 * std::log10(reference_noise(10e6)), -150.0, 1e-3, "crystal floor");

    // ------------------------------------------------------------------------
    // Noise file
    // ------------------------------------------------------------------------
    NoiseInputs inputs = parse_noise(noise_text, "text");
    check::that(inputs.band == 7 && inputs.trim == 8 && inputs.pump.size() == 3, "noise file read");
    check::near(inputs.pump[0].density, pump_low, 1e-9 * pump_low, "pump groups summed");
    check::near(inputs.pump[1].groups[3], 3e-24, 1e-36, "pump groups kept in order");
    check::that(inputs.pump[2].groups.size() == pump_groups.size(), "one density for every pump group");
    check::fails([] { parse_noise(replaced(noise_text, "vco_white     2.5\n", ""), "text"); },
                 "noise file without oscillator noise fails");
    check::fails([] { parse_noise(replaced(noise_text, "2.5", "2,5"), "text"); }, "garbled number fails");
    check::fails([] { parse_noise(replaced(noise_text, "band          7", "band          16"), "text"); },
                 "band 16 fails");
    check::fails([] { parse_noise(std::string(noise_text) + "trim 9\n", "text"); }, "trim given twice fails");
    check::fails([] { parse_noise(replaced(noise_text, "1e6 1e-20", "1e3 1e-20"), "text"); },
                 "pump frequencies out of order fail");
    check::fails([] { parse_noise(replaced(noise_text, "1e8 4e-22", "5e7 4e-22"), "text"); },
                 "pump noise short of 62.5 MHz fails");
    check::fails([] { parse_noise(replaced(noise_text, " 2e-24\n", "\n"), "text"); },
                 "pump noise row with a group missing fails");
    check::fails([] { parse_noise(replaced(noise_text, "6e-24", "-6e-24"), "text"); },
                 "negative pump group fails");
    check::fails([] { parse_noise(replaced(noise_text, "2e-25 3e-25", "2e-25 3e-2S"), "text"); },
                 "garbled pump group fails");
    check::fails([] { parse_noise(std::string(noise_text) + "pump_duty     0.0275\n", "text"); },
                 "the on-time record of the old format fails");
    check::fails([] { parse_noise(replaced(noise_text, "vco_white", "vco_wite"), "text"); },
                 "unknown record fails");
    check::fails([] { read_noise("no/such/noise.txt"); }, "missing noise file fails");

    // ------------------------------------------------------------------------
    // Shaping by the loop, on the synthetic corner
    // ------------------------------------------------------------------------
    Params params = read_params(check::synthetic);
    LoopNoise noise(params, inputs);
    const LinearLoop& loop = noise.loop();
    double in_loop = std::pow(2 * pi * loop.n / loop.icp, 2);
    const double low = 10e3;
    NoiseShares slow = noise.at(low);

    check::near(slow.reference / (1024 * reference_noise(low)), 1.0, 0.01, "reference passes N^2 in band");
    check::near(slow.pump / (0.5 * pump_low * in_loop), 1.0, 0.01, "pump in band, the sum of its locked groups");
    double thermal = 4 * boltzmann * (params.temp + 273.15);
    double resistors = 0.5 * thermal * (params.filter.r1 + params.filter.r3)
                     * std::pow(2 * pi * low * params.filter.c1, 2) * in_loop;
    check::near(slow.filter / resistors, 1.0, 0.03, "filter resistors in band");
    check::that(slow.vco < 1e-6 * (2.5 / (low * low)), "oscillator held down in band");
    check::near(slow.total(), slow.vco + slow.pump + slow.filter + slow.reference, 1e-30, "total is the sum");

    for (double f : {1e6, 10e6, 62.5e6}) {
        NoiseShares at = noise.at(f);
        double error = std::norm(1.0 + loop.open_loop(f));
        check::near(at.vco * error / (2.5 / (f * f) + 600 / (f * f * f)), 1.0, 1e-9,
                    "oscillator through 1 / (1 + G) at " + std::to_string(f));
    }
    check::near(noise.at(62.5e6).vco / (2.5 / (62.5e6 * 62.5e6)), 1.0, 0.2, "oscillator free-running far out");

    NoiseInputs louder = parse_noise(replaced(noise_text, "1e4 1e-22 2e-22", "1e4 1e-22 6e-22"), "text");
    check::near(LoopNoise(params, louder).at(low).pump, slow.pump * (pump_low + 4e-22) / pump_low,
                1e-9 * slow.pump, "pump noise follows one group");
    check::near(LoopNoise(params, louder).at(1e6).pump, noise.at(1e6).pump, 1e-12 * noise.at(1e6).pump,
                "a group raised at 10 kHz leaves 1 MHz alone");

    // ------------------------------------------------------------------------
    // Command
    // ------------------------------------------------------------------------
    std::string noise_path = check::scratch_file("noise.txt", noise_text);
    std::string table_path = check::scratch_file("phase_noise.txt", "");
    std::ostringstream out, err;
    int status = run_command({"jitter", "--params", check::synthetic, "--noise", noise_path, "--out", table_path},
                             out, err);
    check::that(status == 0, "jitter command runs: " + err.str());
    check::that(out.str().find("jitter_ps = ") != std::string::npos, "jitter command prints jitter_ps");
    std::string table = check::read_file(table_path);
    check::that(table.rfind("# Estimate", 0) == 0, "phase noise table opens as an estimate");
    check::that(table.find("\nfreq_hz total vco pump filter reference\n") != std::string::npos,
                "phase noise table header");
    size_t rows = 0;
    for (char c : table)
        rows += c == '\n';
    check::that(rows == 2 + 77, "phase noise table holds 20 rows a decade, " + std::to_string(rows) + " lines");
    check::that(table.find("\n6.250000e+07 ") != std::string::npos, "phase noise table ends at 62.5 MHz");

    std::ostringstream quiet;
    check::that(run_command({"jitter", "--params", check::synthetic, "--out", table_path}, quiet, quiet) == 2,
                "jitter command without --noise fails");
    std::string bad = check::scratch_file("bad.txt", replaced(noise_text, "pump_noise    1e6 4e-24", "pump_noise    1e6 4e-2x"));
    check::that(run_command({"jitter", "--params", check::synthetic, "--noise", bad, "--out", table_path},
                            quiet, quiet) == 1,
                "jitter command with a broken noise file fails");
}
