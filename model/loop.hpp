// ============================================================================
// loop.hpp  event-driven loop around the Verilated logic
// ============================================================================
#pragma once

#include "filter.hpp"
#include "logic.hpp"
#include "oscillator.hpp"
#include "params.hpp"
#include "pump.hpp"

#include <deque>
#include <functional>
#include <map>
#include <memory>

namespace loopsim {

struct LoopSetup {
    bool   with_logic        = true;
    int    band              = 8;        // codes held when there is no logic
    int    trim              = 8;
    double load_vtune        = -1;       // control voltage of the vtune fit, mid control if below 0
    double first_ref         = 0;        // time of the first reference edge
    double reset_release     = 3.5;      // rst_n rises after this many reference periods
    double start_delay       = 0.25e-6;  // oscillator output after en_vco
    double start_cycles      = 0;        // divider state when the oscillator starts, in its cycles
    double preset_resistance = 2.2e3;    // preset switch and divider tap to vdd/2
    int    rail_delay        = 1;        // reference edges from a rail decision to the logic's pin

    // A bias caught in its zero-current state gives no oscillator, divider or
    // pump current until en_bias has been low for bias_discharge and rises again
    bool   bias_starts_off   = false;
    double bias_discharge    = 0.25e-6;
};

class Loop {
public:
    Loop(const Params& params, const LoopSetup& setup);

    // Without the logic: runs from the filter at one voltage with the
    // oscillator at the given fraction of a divider period
    void start_open(double vctrl, double divider_cycles);

    void run_until(double end, const std::function<bool()>& stop = nullptr);

    double time() const { return time_; }
    double ref_time(long index) const { return ref_origin_ + (index - ref_origin_index_) * ref_period_; }
    long   ref_index(double at) const;
    double ref_period() const { return ref_period_; }

    // A new reference frequency from the edge after the one already due,
    // as when the board switches its reference for another mode
    void set_reference(double f_ref);
    int    band() const { return band_; }
    int    trim() const { return trim_; }
    double vctrl() const { return filter_.vctrl(); }
    double vtune() const { return filter_.vtune(); }
    int    divider() const { return divider_; }
    bool   wide() const { return wide_; }
    bool   rail() const { return rail_; }
    bool   running() const { return running_; }
    bool   bias_on() const { return bias_on_; }
    LogicOutputs outputs() const { return outputs_; }
    double locked_at() const { return locked_at_; }
    double failed_at() const { return failed_at_; }

    Logic&       logic();
    Filter&      filter() { return filter_; }
    Oscillator&  oscillator() { return oscillator_; }
    Pump&        pump() { return pump_; }
    const Params& params() const { return params_; }

    // Faults and stimulus
    bool pump_disabled = false;
    bool fbc_stopped   = false;

    // Observers
    std::function<void(long index, double at)> on_ref;
    std::function<void(double at)>             on_feedback;

private:
    enum class Event { ref, up_rise, down_rise, reset, ref_sample, feedback_sample, oscillator_start, reset_release };

    bool   advance_to(double end);
    double pump_current() const;
    void   schedule(double at, Event event) { pending_.emplace(at, event); }
    void   cancel(Event event);
    bool   is_pending(Event event) const;
    void   handle(Event event);
    void   reference_edge();
    void   feedback_edge();
    void   apply_outputs();

    // Held by value, because cases build their corner as a temporary
    const Params           params_;
    LoopSetup              setup_;
    TuningLag              lag_;
    Oscillator             oscillator_;
    Pump                   pump_;
    Filter                 filter_;
    std::unique_ptr<Logic> logic_;

    std::multimap<double, Event> pending_;
    double time_      = 0;
    long   next_ref_  = 0;
    double phase_     = 0;   // oscillator cycles since the last fb edge
    bool   running_   = false;
    bool   up_        = false;
    bool   down_      = false;
    bool   wide_      = false;
    bool   ref_flag_  = false;   // up or dn, sampled after the reference edge
    bool   fb_flag_   = false;   // dn, sampled after the fb edge
    bool   fbc_       = false;
    bool   rail_      = false;   // comparator output at the logic's pin
    std::deque<bool> rail_line_;
    double up_at_     = 0;
    double down_at_   = 0;
    int    band_;
    int    trim_;
    LogicOutputs outputs_;
    double locked_at_ = -1;
    double failed_at_ = -1;
    bool   bias_on_;
    double bias_fell_at_ = -1;
    double ref_period_;
    double ref_origin_;              // time of reference edge ref_origin_index_
    long   ref_origin_index_ = 0;
    int    divider_;
    int    prescale_;
    int    ref_edges_ = 0;   // since the last clk edge
    int    fb_edges_  = 0;   // since the last fbc edge
};

// Phase error of every reference cycle from the nearest fb edge
class PhaseMonitor {
public:
    explicit PhaseMonitor(Loop& loop);

    // Largest |error| over the cycles first..last, infinite when one has no single fb edge
    double worst(long first, long last) const;
    bool   has(long index) const { return errors_.count(index) > 0; }
    double error(long index) const { return errors_.at(index); }
    long   last_complete(double at) const;

private:
    Loop& loop_;
    std::map<long, double> errors_;
    std::map<long, int>    edges_;
};

}  // namespace loopsim
