// ============================================================================
// loop.cpp  event-driven loop around the Verilated logic
// ============================================================================
#include "loop.hpp"

#include "modes.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace loopsim {

namespace {

const double longest_piece = 0.5e-9;

double load_voltage(const Params& params, const LoopSetup& setup)
{
    return setup.load_vtune >= 0 ? setup.load_vtune : params.mid_control();
}

}  // namespace

Loop::Loop(const Params& params, const LoopSetup& setup)
    : params_(params), setup_(setup), lag_(tuning_lag_at(params, load_voltage(params, setup))),
      oscillator_(params), pump_(params),
      filter_(params.filter, vtune_load_at(params, load_voltage(params, setup)),
              setup.preset_resistance, 0.5 * params.vdd),
      band_(setup.band), trim_(setup.trim), bias_on_(!setup.bias_starts_off),
      ref_period_(params.ref_period()), ref_origin_(setup.first_ref), divider_(params.n_div),
      prescale_(prescale_ratio(params.mode == RefMode::mhz250))
{
    std::vector<double> taus = {lag_.tau};
    for (const auto& term : lag_.slow)
        taus.push_back(term.tau);
    filter_.set_lags(taus);
    schedule(ref_time(0), Event::ref);
    if (setup_.with_logic) {
        logic_ = std::make_unique<Logic>();
        logic_->set_reset(true);
        schedule(setup_.reset_release * params_.ref_period(), Event::reset_release);
        apply_outputs();
    } else {
        outputs_.en_bias = outputs_.en_vco = outputs_.en_pfd = outputs_.en_cp = true;
        outputs_.band = band_;
        outputs_.trim = trim_;
    }
}

Logic& Loop::logic()
{
    if (!logic_)
        throw std::logic_error("loop runs without the logic");
    return *logic_;
}

void Loop::start_open(double vctrl, double divider_cycles)
{
    filter_.set_all(vctrl);
    running_ = true;
    phase_ = divider_cycles;
}

long Loop::ref_index(double at) const
{
    return ref_origin_index_ + std::lround((at - ref_origin_) / ref_period_);
}

void Loop::set_reference(double f_ref)
{
    if (!(f_ref > 0))
        throw std::invalid_argument("the reference frequency must be positive");
    ref_origin_ = ref_time(next_ref_);
    ref_origin_index_ = next_ref_;
    ref_period_ = 1.0 / f_ref;
}

// ----------------------------------------------------------------------------
// Event loop
// ----------------------------------------------------------------------------
void Loop::run_until(double end, const std::function<bool()>& stop)
{
    while (time_ < end) {
        if (stop && stop())
            return;
        double next = std::min(pending_.begin()->first, end);
        if (advance_to(next)) {
            feedback_edge();
            continue;
        }
        while (!pending_.empty() && pending_.begin()->first <= time_) {
            Event event = pending_.begin()->second;
            pending_.erase(pending_.begin());
            handle(event);
        }
    }
}

// Moves the filter and the oscillator to end, or to the first fb edge before it
bool Loop::advance_to(double end)
{
    double span = end - time_;
    if (span <= 0)
        return false;
    double current = pump_current();

    if (running_) {
        std::vector<double> slow(lag_.slow.size());
        auto vtune = [&](double at) {
            double span = at - time_;
            for (size_t k = 0; k < slow.size(); ++k)
                slow[k] = filter_.lagged_after(k + 1, span, current);
            return effective_vtune(lag_, filter_.vtune_after(span, current), filter_.lagged_after(0, span, current),
                                   slow);
        };
        double target = divider_;
        int pieces = static_cast<int>(std::ceil(span / longest_piece));
        double width = span / pieces;
        double phase = phase_;

        for (int piece = 0; piece < pieces; ++piece) {
            double start = time_ + piece * width;
            double gained = oscillator_.cycles(band_, vtune, start, width);
            if (phase + gained < target) {
                phase += gained;
                continue;
            }

            // Newton on the cycle count inside the piece, kept inside its bracket
            double low = start;
            double high = start + width;
            double at = start + width * (target - phase) / gained;
            for (int i = 0; i < 40; ++i) {
                double miss = phase + oscillator_.cycles(band_, vtune, start, at - start) - target;
                if (miss > 0)
                    high = at;
                else
                    low = at;
                if (std::abs(miss) < 1e-9)
                    break;
                double next = at - miss / oscillator_.frequency(band_, vtune(at));
                at = (next > low && next < high) ? next : 0.5 * (low + high);
            }
            filter_.advance(at - time_, current);
            time_ = at;
            phase_ = 0;
            return true;
        }
        phase_ = phase;
    }

    filter_.advance(span, current);
    time_ = end;
    return false;
}

double Loop::pump_current() const
{
    if (!outputs_.en_cp || !bias_on_ || pump_disabled || (!up_ && !down_))
        return 0.0;
    PumpCurrents currents = pump_.currents(trim_, filter_.vctrl());
    return (up_ ? currents.up : 0.0) - (down_ ? currents.down : 0.0);
}

void Loop::cancel(Event event)
{
    for (auto it = pending_.begin(); it != pending_.end();)
        it = it->second == event ? pending_.erase(it) : std::next(it);
}

bool Loop::is_pending(Event event) const
{
    for (const auto& [at, pending] : pending_)
        if (pending == event)
            return true;
    return false;
}

// ----------------------------------------------------------------------------
// Events
// ----------------------------------------------------------------------------
void Loop::handle(Event event)
{
    switch (event) {
    case Event::ref:
        reference_edge();
        break;

    case Event::up_rise:
        up_ = true;
        up_at_ = time_;
        if (down_ && !is_pending(Event::reset))
            schedule(time_ + params_.pfd_reset, Event::reset);
        break;

    case Event::down_rise:
        down_ = true;
        down_at_ = time_;
        if (up_ && !is_pending(Event::reset))
            schedule(time_ + params_.pfd_reset, Event::reset);
        break;

    case Event::reset:
        up_ = down_ = false;
        if (outputs_.en_cp && bias_on_ && !pump_disabled)
            filter_.inject(pump_.residual_charge(filter_.vctrl())
                           + pump_.offset_correction(trim_, filter_.vctrl(), down_at_ - up_at_));
        break;

    // Two flops, one on each delayed input, hold their samples for a period
    // and wide is their OR, as in the pfd cell
    case Event::ref_sample:
    case Event::feedback_sample:
        if (event == Event::ref_sample)
            ref_flag_ = up_ || down_;
        else
            fb_flag_ = down_;
        wide_ = ref_flag_ || fb_flag_;
        if (logic_) {
            logic_->set_wide(wide_);
            apply_outputs();
        }
        break;

    case Event::oscillator_start:
        if (bias_on_) {
            running_ = true;
            phase_ = setup_.start_cycles;
        }
        break;

    // Software writes the mode as soon as reset is released
    case Event::reset_release:
        logic_->set_reset(false);
        if (params_.mode != RefMode::mhz125)
            logic_->write(reg::mode, mode_settings(params_.mode).code);
        apply_outputs();
        break;
    }
}

void Loop::reference_edge()
{
    long index = next_ref_++;
    schedule(ref_time(next_ref_), Event::ref);
    if (on_ref)
        on_ref(index, time_);

    // Rail comparators in the pump, judged on vctrl between pulses and seen
    // by the logic rail_delay reference edges later, because they are slow
    if (logic_) {
        rail_line_.push_back(filter_.vctrl() < params_.window_low || filter_.vctrl() > params_.window_high);
        while (static_cast<int>(rail_line_.size()) > std::max(setup_.rail_delay, 0)) {
            rail_ = rail_line_.front();
            rail_line_.pop_front();
        }
        logic_->set_rail(rail_);
        if (++ref_edges_ >= prescale_ / 2) {
            ref_edges_ = 0;
            logic_->set_clk(!logic_->clk());
        }
        apply_outputs();
    }
    if (outputs_.en_pfd) {
        if (!up_ && !is_pending(Event::up_rise))
            schedule(time_ + params_.pfd_delay, Event::up_rise);
        schedule(time_ + params_.wide_sample, Event::ref_sample);
    }
}

void Loop::feedback_edge()
{
    if (on_feedback)
        on_feedback(time_);

    if (logic_ && !fbc_stopped && ++fb_edges_ >= prescale_ / 2) {
        fb_edges_ = 0;
        fbc_ = !fbc_;
        logic_->set_fbc(fbc_);
        apply_outputs();
    }
    if (outputs_.en_pfd) {
        if (!down_ && !is_pending(Event::down_rise))
            schedule(time_ + params_.pfd_delay, Event::down_rise);
        schedule(time_ + params_.wide_sample, Event::feedback_sample);
    }
}

void Loop::apply_outputs()
{
    if (!logic_)
        return;
    LogicOutputs previous = outputs_;
    outputs_ = logic_->outputs();
    band_ = outputs_.band;
    trim_ = outputs_.trim;
    filter_.set_preset(outputs_.preset);

    // Divider, prescalers and pump follow the mode pins
    divider_ = divider_ratio(outputs_.m100, outputs_.m250);
    prescale_ = prescale_ratio(outputs_.m250);
    pump_.set_mode_ratio(pump_ratio(params_, outputs_.m100, outputs_.m250));

    // The first rise after reset is the start that left the bias off
    if (!outputs_.en_bias && previous.en_bias)
        bias_fell_at_ = time_;
    if (outputs_.en_bias && !previous.en_bias && !bias_on_ && bias_fell_at_ >= 0)
        bias_on_ = time_ - bias_fell_at_ >= setup_.bias_discharge;

    if (outputs_.en_vco && !previous.en_vco) {
        schedule(time_ + setup_.start_delay, Event::oscillator_start);
        oscillator_.restart_record(time_);
    }
    if (!outputs_.en_vco && previous.en_vco) {
        cancel(Event::oscillator_start);
        running_ = false;
    }
    if (!outputs_.en_pfd && previous.en_pfd) {
        cancel(Event::up_rise);
        cancel(Event::down_rise);
        cancel(Event::reset);
        up_ = down_ = false;
    }
    if (outputs_.locked && !previous.locked && locked_at_ < 0)
        locked_at_ = time_;
    if (outputs_.fail && !previous.fail && failed_at_ < 0)
        failed_at_ = time_;
}

// ----------------------------------------------------------------------------
// Phase monitor
// ----------------------------------------------------------------------------
PhaseMonitor::PhaseMonitor(Loop& loop) : loop_(loop)
{
    auto chained = loop_.on_feedback;
    loop_.on_feedback = [this, chained](double at) {
        if (chained)
            chained(at);
        long index = loop_.ref_index(at);
        errors_[index] = at - loop_.ref_time(index);
        ++edges_[index];
    };
}

long PhaseMonitor::last_complete(double at) const
{
    // A cycle is complete once half a period has passed after its reference edge
    long index = loop_.ref_index(at);
    while (loop_.ref_time(index) + 0.5 * loop_.ref_period() > at)
        --index;
    while (loop_.ref_time(index + 1) + 0.5 * loop_.ref_period() <= at)
        ++index;
    return index;
}

double PhaseMonitor::worst(long first, long last) const
{
    double worst = 0;
    for (long index = first; index <= last; ++index) {
        auto edges = edges_.find(index);
        if (edges == edges_.end() || edges->second != 1)
            return std::numeric_limits<double>::infinity();
        worst = std::max(worst, std::abs(errors_.at(index)));
    }
    return worst;
}

}  // namespace loopsim
