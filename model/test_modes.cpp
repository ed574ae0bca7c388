// ============================================================================
// test_modes.cpp  tests of the reference modes, standby and wake
// ============================================================================
#include "analysis.hpp"
#include "check.hpp"
#include "cli.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "modes.hpp"
#include "pump.hpp"
#include "runs.hpp"

#include <cmath>
#include <map>
#include <regex>
#include <sstream>
#include <string>

using namespace loopsim;

namespace {

const char* const ratio_case = "tests/cases/model/pump_mode_ratio.txt";

// The synthetic corner with the design ratios appended
std::string with_ratio_text(const std::string& ratio_line = "")
{
    std::string ratio = ratio_line.empty() ? check::read_file(ratio_case) : ratio_line + "\n";
    return check::read_file(check::synthetic) + ratio;
}

Params with_ratio()
{
    return parse_params(with_ratio_text(), "synthetic with ratios");
}

std::map<std::string, double> figures_of(const std::string& text)
{
    std::map<std::string, double> figures;
    std::regex line("^(\\w+) = (\\S+)$", std::regex::multiline);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), line); it != std::sregex_iterator(); ++it)
        figures[(*it)[1]] = std::stod((*it)[2]);
    return figures;
}

int run(const std::vector<std::string>& words, std::string* printed = nullptr)
{
    std::ostringstream out;
    std::ostringstream err;
    int status = run_command(words, out, err);
    if (printed)
        *printed = out.str();
    return status;
}

// COUNT after the first window at band 8, with vctrl held at mid control
int first_count(const Params& params)
{
    Loop loop(params, LoopSetup{});
    loop.filter().set_all(params.mid_control());
    loop.run_until(5.5e-6);
    int value = -1;
    loop.logic().read(reg::count_low, [&value](int data) { value = data; });
    loop.run_until(loop.time() + 0.2e-6, [&value]() { return value >= 0; });
    int low = value;
    value = -1;
    loop.logic().read(reg::count_high, [&value](int data) { value = data; });
    loop.run_until(loop.time() + 0.2e-6, [&value]() { return value >= 0; });
    return low + 256 * (value & 1);
}

double mid_count(const Params& params, int band)
{
    Oscillator oscillator(params);
    return oscillator.frequency(band, params.mid_control()) / params.n_div * 320 / params.f_ref;
}

void ratio_line()
{
    Params params = with_ratio();
    check::that(params.mode_ratio.given, "pump_mode_ratio read");
    check::near(params.mode_ratio.m100, 1.25, 0, "100 MHz ratio read");
    check::near(params.mode_ratio.m250, 0.5, 0, "250 MHz ratio read");
    check::that(!read_params(check::synthetic).mode_ratio.given, "no ratio in the plain synthetic file");

    check::fails([] { parse_params(with_ratio_text("pump_mode_ratio 1.25"), "one value"); }, "ratio with one value");
    check::fails([] { parse_params(with_ratio_text("pump_mode_ratio 0 0.5"), "zero"); }, "zero ratio");
    check::fails([] { parse_params(with_ratio_text("pump_mode_ratio 1.25 -0.5"), "negative"); }, "negative ratio");
    check::fails([] { parse_params(with_ratio_text("pump_mode_ratio 1.25 half"), "word"); }, "garbled ratio");
    check::fails([] { parse_params(with_ratio_text() + "pump_mode_ratio 1.25 0.5\n", "twice"); }, "ratio given twice");
}

void mode_settings_and_pins()
{
    check::that(parse_mode("125") == RefMode::mhz125, "mode 125 read");
    check::that(parse_mode("100") == RefMode::mhz100, "mode 100 read");
    check::that(parse_mode("250") == RefMode::mhz250, "mode 250 read");
    check::fails([] { parse_mode("200"); }, "mode 200 refused");
    check::fails([] { parse_mode(""); }, "empty mode refused");

    Params base = with_ratio();
    Params slow = in_mode(base, RefMode::mhz100);
    Params fast = in_mode(base, RefMode::mhz250);
    check::near(slow.f_ref, 100e6, 0, "100 MHz mode reference");
    check::that(slow.n_div == 40, "100 MHz mode divides by 40");
    check::near(fast.f_ref, 250e6, 0, "250 MHz mode reference");
    check::that(fast.n_div == 16, "250 MHz mode divides by 16");
    check::near(in_mode(read_params(check::synthetic), RefMode::mhz125).f_ref, 125e6, 0,
                "125 MHz mode needs no ratio");
    check::fails([] { in_mode(read_params(check::synthetic), RefMode::mhz100); }, "100 MHz mode without a ratio");
    check::fails([] { in_mode(read_params(check::synthetic), RefMode::mhz250); }, "250 MHz mode without a ratio");
    check::fails([slow] { in_mode(slow, RefMode::mhz250); }, "a file already in the 100 MHz mode is refused");

    check::that(divider_ratio(false, false) == 32, "N 32 with both pins low");
    check::that(divider_ratio(true, false) == 40, "N 40 with m100");
    check::that(divider_ratio(false, true) == 16, "N 16 with m250");
    check::that(prescale_ratio(false) == 2 && prescale_ratio(true) == 4, "prescaler 2, 4 with m250");

    // Unequal ratios, so a swap of the pins shows
    PumpCurrents plain = Pump(base).currents(8, 0.9);
    PumpCurrents in100 = Pump(slow).currents(8, 0.9);
    PumpCurrents in250 = Pump(fast).currents(8, 0.9);
    check::near(in100.up / plain.up, 1.25, 1e-12, "pump up current x1.25 in the 100 MHz mode");
    check::near(in100.down / plain.down, 1.25, 1e-12, "pump down current x1.25 in the 100 MHz mode");
    check::near(in250.up / plain.up, 0.5, 1e-12, "pump up current x0.5 in the 250 MHz mode");
    check::near(pump_ratio(base, true, false), 1.25, 0, "m100 selects the 100 MHz ratio");
    check::near(pump_ratio(base, false, true), 0.5, 0, "m250 selects the 250 MHz ratio");
    check::fails([base] { pump_ratio(base, true, true); }, "both pins high refused");
}

// K_VCO * I_CP / N holds with the design ratios, so the bandwidth does too;
// swapped ratios move it far
void mode_bandwidth()
{
    Params base = with_ratio();
    Logic logic;
    LogicTables tables = read_tables(logic);
    auto least_bandwidth = [&tables](const Params& params) {
        double least = 1e300;
        for (const auto& point : analyse(params, tables).points)
            least = std::min(least, point.figures.unity_hz);
        return least;
    };
    double plain = least_bandwidth(base);
    double slow = least_bandwidth(in_mode(base, RefMode::mhz100));
    double fast = least_bandwidth(in_mode(base, RefMode::mhz250));
    check::near(slow / plain, 1.0, 0.03, "100 MHz mode keeps the bandwidth");
    check::near(fast / plain, 1.0, 0.03, "250 MHz mode keeps the bandwidth");

    Params swapped = base;
    swapped.mode_ratio.m100 = 0.5;
    swapped.mode_ratio.m250 = 1.25;
    check::that(least_bandwidth(in_mode(swapped, RefMode::mhz100)) < 0.7 * plain,
                "swapped ratios cut the 100 MHz mode's bandwidth");

    std::string printed;
    check::that(run({"analyse", "--params", check::synthetic, "--mode", "100"}) == 1,
                "analyse refuses the 100 MHz mode without a ratio");
    std::string file = check::scratch_file("ratio.txt", with_ratio_text());
    check::that(run({"analyse", "--params", file, "--mode", "250"}, &printed) == 0, "analyse in the 250 MHz mode");
    check::near(figures_of(printed)["bw_min_mhz"], fast * 1e-6, 1e-3, "analyse prints the 250 MHz bandwidth");
}

// The MODE register through APB, and the pins it moves
void mode_register()
{
    Logic logic;
    logic.reset_cycles(4);
    check::that(logic.read_now(reg::mode) == 0, "MODE resets to 0");
    logic.write_now(reg::mode, 1);
    check::that(logic.read_now(reg::mode) == 1, "MODE reads back the 100 MHz mode");
    logic.write_now(reg::mode, 3);
    check::that(logic.read_now(reg::mode) == 1, "mode 3 leaves the mode as it was");
    logic.write_now(reg::mode, 7);
    check::that(logic.read_now(reg::mode) == 5, "mode 3 with standby sets standby alone");
    logic.write_now(reg::mode, 2);
    for (int i = 0; i < 4; ++i)
        logic.cycle();
    LogicOutputs out = logic.outputs();
    check::that(out.m250 && !out.m100, "m250 follows a write during BIAS");
    check::that(!out.en_vco, "the oscillator is off while the mode changes");
}

// First count with vctrl at mid control, in 125 MHz half-counts in every
// mode; the 100 MHz mode's count is scaled by 5/4
void mode_counts()
{
    Params base = with_ratio();
    double expected = mid_count(base, 8);
    check::near(first_count(base), expected, 1.0, "first count in the 125 MHz mode");
    check::near(first_count(in_mode(base, RefMode::mhz250)), expected, 1.0, "first count in the 250 MHz mode");
    check::near(first_count(in_mode(base, RefMode::mhz100)), expected, 1.5, "first count in the 100 MHz mode");
}

void mode_coldstarts()
{
    Params base = with_ratio();
    for (RefMode mode : {RefMode::mhz100, RefMode::mhz250}) {
        Params params = in_mode(base, mode);
        ColdStart run = run_coldstart(params, 40e-6, nullptr);
        std::string name = mode_name(mode) + " MHz mode";
        check::that(run.locked && !run.failed, name + " locks from cold");
        check::that(run.band == 7, name + " locks on band 7, which runs at 4.0 GHz");
        check::that(run.lock_time < 20e-6, name + " locks within 20 us");
        check::that(run.worst <= lock_error_limit, name + " locks with a small phase error");
    }
}

// The wake takes PRESET, SETTLE and a 2.56 us window at least, 3.0 us, with
// the lock window run during the count, and no search
void standby_and_wake()
{
    Params base = with_ratio();
    Relock kept = run_relock(base, 5e-6, 40e-6);
    check::that(kept.first.locked && kept.slept, "cold start and standby");
    check::that(kept.locked && !kept.searched && kept.band == kept.kept_band, "wake keeps its band");
    check::that(kept.relock_time > 3.0e-6 && kept.relock_time < 5e-6, "wake relocks within 3 to 5 us");
    check::that(kept.relock_time < 0.5 * kept.first.lock_time, "wake relocks in under half the cold start");

    // The whole map 3 % slower while asleep: the kept band misses by far
    Params cooled = base;
    for (auto& table : cooled.tuning)
        for (auto& point : table)
            point.freq *= 0.97;
    Relock moved = run_relock(base, 5e-6, 40e-6, &cooled);
    check::that(moved.locked && moved.searched, "wake on a moved map searches and locks");
    check::that(moved.band < moved.kept_band, "the search takes a faster band");
    check::that(moved.relock_time > 15e-6, "a searched wake takes a whole search");

    Relock slow = run_relock(in_mode(base, RefMode::mhz100), 5e-6, 40e-6);
    check::that(slow.locked && !slow.searched, "wake in the 100 MHz mode keeps its band");
    check::fails([base] { run_relock(base, 0, 40e-6); }, "zero standby time refused");

    std::string printed;
    std::string file = check::scratch_file("ratio.txt", with_ratio_text());
    check::that(run({"relock", "--params", file, "--mode", "250", "--standby-us", "5"}, &printed) == 0,
                "relock command in the 250 MHz mode");
    auto figures = figures_of(printed);
    check::that(figures.count("relock_time_us") && figures["searched"] == 0, "relock prints its figures");
    check::that(run({"relock", "--params", file}) == 2, "relock without --standby-us");
    check::that(run({"relock", "--params", file, "--standby-us", "5", "--mode", "90"}) == 2, "relock with mode 90");
    check::that(run({"coldstart", "--params", check::synthetic, "--mode", "250"}) == 1,
                "coldstart refuses the 250 MHz mode without a ratio");
}

}  // namespace

void modes_tests()
{
    ratio_line();
    mode_settings_and_pins();
    mode_bandwidth();
    mode_register();
    mode_counts();
    mode_coldstarts();
    standby_and_wake();
}
