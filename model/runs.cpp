// ============================================================================
// runs.cpp  cold start and phase step runs of the loop
// ============================================================================
#include "runs.hpp"

#include "loop.hpp"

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
