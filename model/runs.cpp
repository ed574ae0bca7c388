// ============================================================================
// runs.cpp  cold start and phase step runs of the loop
// ============================================================================
#include "runs.hpp"

#include "loop.hpp"
#include "modes.hpp"

#include <cmath>
#include <iomanip>
#include <stdexcept>
#include <vector>

namespace loopsim {

// ----------------------------------------------------------------------------
// Cold start
// ----------------------------------------------------------------------------
ColdStart run_coldstart(const Params& params, double max_time, std::ostream* trace, double start_cycles)
{
    LoopSetup setup;
    setup.start_cycles = start_cycles;
    Loop loop(params, setup);
    double start_error = NAN;
    loop.on_feedback = [&](double at) {
        if (std::isnan(start_error) && loop.outputs().en_pfd)
            start_error = at - loop.ref_time(loop.ref_index(at));
    };
    PhaseMonitor monitor(loop);

    if (trace) {
        *trace << "# time_us vctrl_v vtune_v band trim en_cp preset wide locked fail error_ps\n";
        loop.on_ref = [&](long index, double at) {
            LogicOutputs out = loop.outputs();
            double error = monitor.has(index - 1) ? monitor.error(index - 1) * 1e12 : NAN;
            *trace << std::fixed << std::setprecision(5) << at * 1e6 << " " << loop.vctrl() << " "
                   << loop.vtune() << " " << loop.band() << " " << loop.trim() << " " << out.en_cp << " "
                   << out.preset << " " << loop.wide() << " " << out.locked << " " << out.fail << " "
                   << std::setprecision(2) << error << "\n";
        };
    }

    loop.run_until(max_time, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });

    ColdStart result;
    result.band = loop.band();
    result.trim = loop.trim();
    result.vctrl = loop.vctrl();
    result.simulated = loop.time();
    result.failed = loop.failed_at() >= 0;
    result.start_error = start_error;
    if (loop.locked_at() >= 0) {
        result.locked = true;
        result.lock_time = loop.locked_at();
        long last = monitor.last_complete(loop.locked_at());
        result.worst = monitor.worst(last - lock_clean_cycles + 1, last);
    }
    return result;
}

std::vector<ColdStart> run_coldstart_phases(const Params& params, double max_time, int phases)
{
    if (phases < 1)
        throw std::invalid_argument("a phase sweep needs at least one phase");
    std::vector<ColdStart> runs;
    for (int k = 0; k < phases; ++k)
        runs.push_back(run_coldstart(params, max_time, nullptr, static_cast<double>(params.n_div) * k / phases));
    return runs;
}

// ----------------------------------------------------------------------------
// Standby and wake
// ----------------------------------------------------------------------------
// The MODE writes keep the mode in use, as software would. The wake is the
// clk edge on which the write that clears standby completes.
Relock run_relock(const Params& params, double standby_time, double max_time, const Params* asleep)
{
    if (!(standby_time > 0))
        throw std::invalid_argument("the standby time must be positive");

    Loop loop(params, LoopSetup{});
    PhaseMonitor monitor(loop);
    Relock result;
    loop.run_until(max_time, [&]() { return loop.locked_at() >= 0 || loop.failed_at() >= 0; });
    result.first.locked = loop.locked_at() >= 0;
    result.first.failed = loop.failed_at() >= 0;
    result.first.lock_time = loop.locked_at();
    result.first.band = loop.band();
    result.first.trim = loop.trim();
    result.first.vctrl = loop.vctrl();
    if (!result.first.locked)
        return result;
    result.kept_band = loop.band();

    // Standby
    int code = mode_settings(params.mode).code;
    loop.logic().write(reg::mode, code | 4);
    loop.run_until(loop.time() + 2e-6, [&]() { return !loop.outputs().en_vco; });
    result.slept = !loop.outputs().en_vco && !loop.outputs().en_div && loop.outputs().en_bias;
    if (!result.slept)
        return result;
    double slept_at = loop.time();
    if (asleep)
        loop.oscillator().drift_toward(*asleep, [](double) { return 1.0; });
    loop.run_until(slept_at + standby_time);

    // Wake
    double woke_at = -1;
    loop.logic().write(reg::mode, code, [&](int) { woke_at = loop.time(); });
    loop.run_until(loop.time() + 2e-6, [&]() { return woke_at >= 0; });
    if (woke_at < 0)
        throw std::runtime_error("the write that clears standby did not complete");
    auto chained = loop.on_ref;
    loop.on_ref = [&](long index, double at) {
        if (chained)
            chained(index, at);
        result.searched = result.searched || loop.band() != result.kept_band;
    };
    loop.run_until(woke_at + max_time, [&]() { return loop.outputs().locked || loop.outputs().fail; });

    result.band = loop.band();
    result.failed = loop.outputs().fail;
    result.locked = loop.outputs().locked;
    if (result.locked) {
        result.relock_time = loop.time() - woke_at;
        long last = monitor.last_complete(loop.time());
        result.worst = monitor.worst(last - lock_clean_cycles + 1, last);
    }
    return result;
}

// ----------------------------------------------------------------------------
// Phase step
// ----------------------------------------------------------------------------
Trace run_step(const Params& params, const StepRun& run)
{
    if (run.cycles < 2)
        throw std::invalid_argument("a step run needs at least 2 cycles");
    if (run.band < 0 || run.band > 15 || run.trim < 0 || run.trim > 15)
        throw std::invalid_argument("band and trim run from 0 to 15");

    LoopSetup setup;
    setup.with_logic = false;
    setup.band = run.band;
    setup.trim = run.trim;
    setup.load_vtune = run.vctrl;
    setup.first_ref = 2e-9 + std::max(0.0, -run.lead);
    Loop loop(params, setup);
    loop.pump().scale(run.pump_scale);

    // Nothing moves the filter before the first edge, so the oscillator runs
    // at a fixed frequency and its start phase places the first fb edge exactly.
    Oscillator oscillator(params);
    double first_feedback = setup.first_ref + run.lead;
    double freq = oscillator.frequency(run.band, run.vctrl);
    loop.start_open(run.vctrl, params.n_div - freq * first_feedback);

    std::vector<double> refs;
    std::vector<double> feedbacks;
    loop.on_ref = [&](long, double at) { refs.push_back(at); };
    loop.on_feedback = [&](double at) { feedbacks.push_back(at); };

    auto done = [&]() {
        return static_cast<long>(refs.size()) >= run.cycles && static_cast<long>(feedbacks.size()) >= run.cycles;
    };
    double limit = setup.first_ref + (run.cycles + 4) * params.ref_period() + std::abs(run.lead);
    loop.run_until(limit, done);
    if (!done())
        throw std::runtime_error("fb edges stopped before " + std::to_string(run.cycles) + " cycles");

    Trace trace;
    for (long k = 0; k < run.cycles; ++k)
        trace[k] = {refs[k], feedbacks[k] - refs[k]};
    return trace;
}

}  // namespace loopsim
