// Figures of the loop runs: the settling run and the ten cycles on transistors.
#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "wave.hpp"

namespace grain {

struct LockSettings {
    int divide = 32;
    double ref_period = 10e-9;
    double vdd = 1.2;
    double vddh = 2.5;
    double c1 = 80e-12;              // filter capacitors, for the charge of each cycle
    double c2 = 4e-12;
    double kvco = 0;                 // Hz/V at the operating point
    int window_cycles = 10;          // reference cycles at the end that count as locked
    double sign_deadband = 5e-12;    // |phase error - settled offset| below this is not judged
    double settled_offset = NAN;     // offset the loop settles to; fitted from the run when unknown
};

struct EdgePair {
    double ref;
    double offset;  // t(fb) - t(ref), positive when the reference leads
};

struct PhaseFigures {
    double drift_ps;
    double mean_offset_ps;
    double static_phase_error_ps;
    int sign_errors;
    int judged_cycles;
    double balance_offset_ps;  // the offset the sign check judges each cycle's error from
    double ripple_mv;
    double ref_spur_dbc;
};

struct HoldFigures {
    int count_errors;
    int counted_periods;
    double power_mw;
};

struct EdgeRates {
    double rise;  // mean 10-90% duration, s
    double fall;  // mean 90-10% duration, s
};

struct DividerStart {
    double edge;       // first fb edge that starts a period of exactly N ring cycles
    int edges_before;  // fb edges ahead of it, after the counters woke
};

struct MidPeriodSample {
    double time;
    double vcp;
};

// each reference edge with the feedback edge nearest to it, within half a period
std::vector<EdgePair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                                 double period);

// input cycles between consecutive feedback edges
std::vector<int> cycles_per_period(const std::vector<double>& input_edges,
                                   const std::vector<double>& fb_edges);

// amplitude of the component of v at frequency f over [from, from + whole periods]
double tone_amplitude(const std::vector<double>& t, const std::vector<double>& v, double f,
                      double from, int periods);

// reference spur in dBc for a control ripple of amplitude vm at f, narrow-band FM
double spur_dbc(double kvco, double vm, double f);

// The offset at which a cycle's net filter charge changes sign, the sign check's reference when
// the run does not give it: a straight line through the charges of the cycles whose offsets lie
// within span of zero, where the charge gain is near its value at lock. While a frequency
// transient still moves the phase, the end window's mean is not that point, and cycles between
// the two would be judged wrong-signed although the pump corrects them. Fewer than four such
// cycles, or a line that does not rise, leave the window's mean: a correction of the wrong sign
// is then counted against it.
double balance_offset(const std::vector<double>& offsets, const std::vector<double>& charges, double window_mean,
                      double span = 150e-12);

// columns: time ref fb vcp vc1
PhaseFigures measure_phase(const Table& table, const LockSettings& settings);

// columns: time ref fb ring idd iddh (supply currents as ngspice gives them, negative out of a source)
HoldFigures measure_hold(const Table& table, const LockSettings& settings);

// where the divided clock settles after the counters wake at counters_up; throws when fb crossed
// vdd/2 before that, or no period of N cycles starts in the run; columns: time fb ring
DividerStart divider_start(const Table& table, const LockSettings& settings, double counters_up);

// mean edge durations of a 0 to swing column after a time; throws without a rise and a fall
EdgeRates edge_rates(const Table& table, const std::string& column, double swing, double after);

// larger of the rise and fall differences, in percent of the measured edge
double edge_error_pct(const EdgeRates& measured, const EdgeRates& standin);

// Scale of the stand-in's source edge for the next trial. The edge at the pin is taken as the
// source edge and the pin's own RC time added in quadrature, m^2 = (s e)^2 + r^2, fitted to the
// last two trials (scale s, edge m at the pin).
double next_edge_scale(double scale1, double edge1, double scale2, double edge2, double target);

// One rising and one falling edge of a clock, resampled: time from the half-swing crossing and
// level as a share of the swing, from 0 to 1 (or 1 to 0) exactly at the ends
struct EdgeShape {
    std::vector<double> rise_time, rise_level;
    std::vector<double> fall_time, fall_level;
    double high_time;  // from the rising to the falling half-swing crossing, s
};

// the first complete rise after a time and the fall after it, sampled every step
EdgeShape edge_shape(const Table& table, const std::string& column, double swing, double after, double step);

// Levels of the stand-in clock against its phase in [0, 1): the rising half-swing crossing at
// 'offset', the falling one a high time later, each edge's times stretched by its own scale.
// Throws when the edges would overlap or leave the period.
struct PhaseTable {
    double offset;
    std::vector<double> phase, level;
};
PhaseTable standin_phase_table(const EdgeShape& shape, double frequency, double rise_scale, double fall_scale);

// vcp half a reference period after every rising reference edge at vdd/2; columns: time ref vcp
std::vector<MidPeriodSample> mid_period_vcp(const Table& table, const LockSettings& settings);

}  // namespace grain
