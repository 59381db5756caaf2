#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace grain {

namespace {
const double never = std::numeric_limits<double>::infinity();
}

double Reference::edge_after(double t) const {
    double k = std::floor((t - first) / period) + 1;
    if (k < 0) k = 0;
    double edge = first + k * period;
    if (edge <= t) edge += period;
    for (int guard = 0; paused(edge); ++guard) {
        if (guard > 10000000) throw std::runtime_error("reference pause never ends");
        edge += period;
    }
    return edge;
}

bool Reference::paused(double t) const {
    for (const auto& p : pauses)
        if (t >= p.first && t < p.second) return true;
    return false;
}

Loop::Loop(const LoopBlocks& blocks, Oscillator oscillator, double divider_delay, Reference reference)
    : blocks_(blocks), filter_(blocks.filter), oscillator_(std::move(oscillator)),
      divider_delay_(divider_delay), reference_(std::move(reference)) {
    if (!oscillator_) throw std::runtime_error("loop without an oscillator");
    if (!(divider_delay_ >= 0 && divider_delay_ < reference_.period))
        throw std::runtime_error("divider delay outside one reference period");
    next_ref_ = reference_.edge_after(-1);
}

void Loop::attach(Logic* logic) {
    logic_ = logic;
    take_controls();
}

void Loop::set_controls(const Controls& c) {
    bool was_preset = controls_.preset;
    controls_ = c;
    if (c.preset && !was_preset) up_ = dn_ = false, reset_at_ = never;
}

void Loop::take_controls() {
    if (!logic_) return;
    Controls c = logic_->controls();
    if (c.preset != controls_.preset && on_preset) on_preset(time_, c.preset);
    set_controls(c);
    if (c.ratio < 1) throw std::runtime_error("divide ratio below 1");
}

// Sources fold back to zero over the last stretch beyond the measured table at each rail.
double Loop::pump_current(double vcp) const {
    const Curve& up = blocks_.pump.up;
    const Curve& down = blocks_.pump.down;
    double i = 0;
    if (up_) {
        double top = up.x().back(), fold = 1;
        if (vcp > top) fold = std::clamp((blocks_.vdd - vcp) / (blocks_.vdd - top), 0.0, 1.0);
        i += std::max(0.0, up(std::clamp(vcp, up.x().front(), top))) * fold;
    }
    if (dn_) {
        double bottom = down.x().front(), fold = 1;
        if (vcp < bottom) fold = std::clamp(vcp / bottom, 0.0, 1.0);
        i -= std::max(0.0, down(std::clamp(vcp, bottom, down.x().back()))) * fold;
    }
    return i;
}

double Loop::frequency_at(double vcp, double t) const {
    double v = std::clamp(vcp, 0.0, blocks_.vdd);
    return std::max(0.0, oscillator_(controls_.band, v, t));
}

double Loop::ring_frequency() const { return frequency_at(state_.vcp, time_); }

// The measured packet less what the ideal pulses of the model already carry: switch charge,
// mismatch of the reset pulse and the PFD's own gain near zero offset.
double Loop::correction(double offset) const {
    const PumpValues& p = blocks_.pump;
    double o = clamped_offset(offset);
    double ideal = p.up(p.packet_vcp) * (p.reset + std::max(o, 0.0)) - p.down(p.packet_vcp) * (p.reset + std::max(-o, 0.0));
    return p.packet(o) - ideal;
}

// offsets beyond the measured table take its end
double Loop::clamped_offset(double offset) const {
    return std::clamp(offset, blocks_.pump.packet.x().front(), blocks_.pump.packet.x().back());
}

// UP width less DN width at the monitor's pins: the PFD's gain holds up to 20 ps, beyond it the
// extra offset passes one to one
double Loop::monitor_width(double offset) const {
    const double knee = 20e-12;
    double gain = offset >= 0 ? blocks_.pump.width_gain_plus : blocks_.pump.width_gain_minus;
    double inner = std::clamp(offset, -knee, knee);
    return gain * inner + (offset - inner);
}

// Simpson's rule for the phase; the filter's own update is exact
void Loop::step(double h, double current, FilterState& x, double& phase) const {
    bool hold = controls_.preset;
    FilterState mid = filter_.advance(x, current, h / 2, hold, blocks_.preset);
    FilterState end = filter_.advance(x, current, h, hold, blocks_.preset);
    double f0 = frequency_at(x.vcp, time_), f1 = frequency_at(mid.vcp, time_ + h / 2);
    double f2 = frequency_at(end.vcp, time_ + h);
    phase += h * (f0 + 4 * f1 + f2) / 6;
    x = end;
}

void Loop::run_until(double t_end) {
    while (time_ < t_end) {
        double next = std::min({t_end, next_ref_, next_ref_fall_, reset_at_, fb_fall_,
                                fb_pending_.empty() ? never : fb_pending_.front()});
        double h = std::min(next - time_, max_step);
        double current = pump_current(state_.vcp);

        FilterState x = state_;
        double phase = ring_phase_;
        step(h, current, x, phase);

        if (phase >= next_threshold_) {
            // divided edge inside the step: bisect for the crossing
            double lo = 0, hi = h;
            for (int i = 0; i < 60 && hi - lo > 1e-16; ++i) {
                double mid = (lo + hi) / 2;
                FilterState y = state_;
                double p = ring_phase_;
                step(mid, current, y, p);
                if (p >= next_threshold_) hi = mid; else lo = mid;
            }
            x = state_;
            phase = ring_phase_;
            step(hi, current, x, phase);
            pulse_charge_ += current * hi;
            state_ = x;
            ring_phase_ = phase;
            time_ += hi;
            fb_pending_.push_back(time_ + divider_delay_);
            next_threshold_ += controls_.ratio;
            continue;
        }

        pulse_charge_ += current * h;
        state_ = x;
        ring_phase_ = phase;
        time_ += h;

        // events due now, in a fixed order
        const double due = time_ + 1e-18;
        if (reset_at_ <= due) pfd_reset();
        if (!fb_pending_.empty() && fb_pending_.front() <= due) {
            fb_pending_.pop_front();
            fb_rise();
        }
        if (fb_fall_ <= due) {
            fb_fall_ = never;
            if (logic_) logic_->fb_edge(false), take_controls();
        }
        if (next_ref_ <= due) ref_rise();
        if (next_ref_fall_ <= due) ref_fall();
    }
}

void Loop::ref_rise() {
    next_ref_fall_ = time_ + reference_.period / 2;
    next_ref_ = reference_.edge_after(time_);
    if (!controls_.preset && reset_at_ == never && !up_) {
        up_ = true;
        up_time_ = time_;
        if (dn_) reset_at_ = time_ + blocks_.pump.reset;
        else pulse_charge_ = 0;
    }
    if (logic_) logic_->ref_edge(true), take_controls();
}

void Loop::ref_fall() {
    next_ref_fall_ = never;
    // the monitor: a DAC period ends, and the capacitors clear while rst is high
    if (controls_.dac_en) dac_sum_ += (controls_.dac_side ? 1 : -1) * reference_.period / 8;
    if (controls_.rst) monitor_sum_ = dac_sum_ = 0;
    if (!logic_) return;
    logic_->ref_edge(false);
    take_controls();
    if (controls_.cmp_clk && !last_cmp_clk_) logic_->set_cmp_out(monitor_sum_ - dac_sum_ > 0);
    last_cmp_clk_ = controls_.cmp_clk;
}

void Loop::fb_rise() {
    if (!controls_.preset && reset_at_ == never && !dn_) {
        dn_ = true;
        dn_time_ = time_;
        if (up_) reset_at_ = time_ + blocks_.pump.reset;
        else pulse_charge_ = 0;
    }
    double f = frequency_at(state_.vcp, time_);
    fb_fall_ = f > 0 ? time_ + 0.5 * controls_.ratio / f : never;
    if (logic_) logic_->fb_edge(true), take_controls();
}

void Loop::pfd_reset() {
    reset_at_ = never;
    double offset = dn_time_ - up_time_;
    double corr = correction(offset);

    // the pump's memory: each packet costs the packets after it a share of its own charge
    const PumpValues& p = blocks_.pump;
    memory_ *= std::exp(-(time_ - memory_at_) / p.memory_time);
    memory_at_ = time_;
    corr -= memory_;
    memory_ += p.memory_fraction * p.packet(clamped_offset(offset));

    // the correction lands as charge on C2, the node the pump drives
    state_.vcp += corr / blocks_.filter.c2;
    pulse_charge_ += corr;
    if (controls_.int_en) monitor_sum_ += monitor_width(offset);
    up_ = dn_ = false;
    if (on_cycle) on_cycle({up_time_, dn_time_, offset, pulse_charge_, state_.vcp});
    pulse_charge_ = 0;
}

}  // namespace grain
