// Event-driven loop: reference and divided edges, PFD pulses, pump packets, exact filter steps.
#pragma once

#include <deque>
#include <functional>
#include <limits>
#include <utility>
#include <vector>

#include "filter.hpp"
#include "params.hpp"

namespace grain {

// pins the logic drives into the core
struct Controls {
    int band = 4;
    int ratio = 32;  // 4 p + s
    bool preset = false;
    bool chop = false, int_en = false, rst = false;
    bool dac_en = false, dac_side = false, cmp_clk = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void ref_edge(bool level) = 0;
    virtual void fb_edge(bool level) = 0;
    virtual void set_cmp_out(bool level) = 0;
    virtual Controls controls() const = 0;
};

// Reference edges at first + k period, none inside a pause
struct Reference {
    double period = 10e-9;
    double first = 2e-9;
    std::vector<std::pair<double, double>> pauses;  // [from, to)

    double edge_after(double t) const;  // first rising edge strictly after t
    bool paused(double t) const;
};

// ring frequency in Hz for a band and vcp at time t
using Oscillator = std::function<double(int band, double vcp, double t)>;

struct Cycle {
    double ref_time;  // rising edges at the PFD pins, s
    double fb_time;
    double offset;    // fb - ref: positive when the reference leads
    double charge;    // net charge into vcp over the pulse, C
    double vcp;       // at the pulse's end
};

class Loop {
public:
    Loop(const LoopBlocks& blocks, Oscillator oscillator, double divider_delay, Reference reference = {});

    void attach(Logic* logic);                 // controls then come from the logic
    void set_controls(const Controls& c);      // without logic
    void set_state(const FilterState& x) { state_ = x; }
    // ring phase in cycles; the next divided edge comes at the next whole multiple of N cycles
    void set_ring_phase(double cycles) { ring_phase_ = cycles; }
    void set_next_divided_edge_cycles(double cycles) { next_threshold_ = cycles; }

    void run_until(double t_end);

    double time() const { return time_; }
    const FilterState& state() const { return state_; }
    const Controls& controls() const { return controls_; }
    double ring_frequency() const;
    double monitor_sum() const { return monitor_sum_ - dac_sum_; }

    std::function<void(const Cycle&)> on_cycle;
    std::function<void(double time, bool preset)> on_preset;

    double max_step = 0.5e-9;  // s, between events

private:
    LoopBlocks blocks_;
    LoopFilter filter_;
    Oscillator oscillator_;
    double divider_delay_;
    Reference reference_;
    Logic* logic_ = nullptr;
    Controls controls_;

    double time_ = 0;
    FilterState state_{0.6, 0.6};
    double ring_phase_ = 0;
    double next_threshold_ = 32;
    double next_ref_;
    double next_ref_fall_ = std::numeric_limits<double>::infinity();
    std::deque<double> fb_pending_;  // divided edges on their way to the PFD
    double fb_fall_ = std::numeric_limits<double>::infinity();

    bool up_ = false, dn_ = false;
    double up_time_ = 0, dn_time_ = 0;
    double reset_at_ = std::numeric_limits<double>::infinity();
    double pulse_charge_ = 0;
    double memory_ = 0, memory_at_ = 0;  // C the next packets lose, and when it was last decayed

    double monitor_sum_ = 0, dac_sum_ = 0;  // s of UP minus DN width, and of DAC periods
    bool last_cmp_clk_ = false;

    double pump_current(double vcp) const;
    double frequency_at(double vcp, double t) const;
    double correction(double offset) const;
    double clamped_offset(double offset) const;
    double monitor_width(double offset) const;
    // filter and ring phase over [time_, time_ + h] at constant pump current
    void step(double h, double current, FilterState& x, double& phase) const;
    void take_controls();
    void ref_rise();
    void ref_fall();
    void fb_rise();
    void pfd_reset();
};

}  // namespace grain
