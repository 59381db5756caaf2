// Charge-pump figures: UP/DN match over vcp, pulse charge, and current at the rails.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace grain {

// worst |net| over the mean of up and dn, in percent; up and dn are magnitudes
double worst_mismatch_pct(const std::vector<double>& up, const std::vector<double>& dn,
                          const std::vector<double>& net);

struct PulseTrain {
    double first_edge;  // s, reference edge of the first cycle
    double period;      // s
    int cycles;
};

struct PulseFigures {
    double net_charge;      // C per cycle, mean over the cycles after the first
    double reverse_current; // A, worst mean current in the off windows of those cycles
    double pulse_width;     // s, mean of the UP and DN widths over those cycles
};

// i is the current into vcp; up and dn are the switch gate signals, judged at level.
// Each cycle runs from 1 ns before its edge and must hold one UP and one DN pulse; the
// first cycle still carries the start-up step and is left out.
PulseFigures pulse_figures(const std::vector<double>& t, const std::vector<double>& i,
                           const std::vector<double>& up, const std::vector<double>& dn,
                           double level, const PulseTrain& train);

// Charge gain near lock, A: cycle k opens window_lead before first_edge + k * period and
// carries UP ahead (signs[k] = +1) or DN ahead (-1). The gain is sum(s_k Q_k) over
// sum(s_k (w_up - w_dn)_k), with the widths measured on the gates, so a charge drifting
// linearly over the cycles cancels where the signs' moments cancel (+ - - +). Cycles whose
// signed width differences do not add up to the planned lead, or a missing pulse, are refused.
double offset_gain(const std::vector<double>& t, const std::vector<double>& i,
                   const std::vector<double>& up, const std::vector<double>& dn, double level,
                   double first_edge, double period, const std::vector<int>& signs);

// mean of i over the last gate pulse, from settle after its rising edge to its fall
double last_pulse_current(const std::vector<double>& t, const std::vector<double>& i,
                          const std::vector<double>& gate, double level, double settle);

// max minus min of v over the last `window` seconds of the record
double tail_peak_to_peak(const std::vector<double>& t, const std::vector<double>& v, double window);

// Time after t_return until the net charge per cycle stays within tolerance of its settled
// value, the mean of the last 10 cycles; 0 when it never left that band after t_return. Cycle k
// runs from 1 ns before first_edge + k * period for one period. A record that does not hold 20
// settled cycles at its end is refused.
double recovery_time(const std::vector<double>& t, const std::vector<double>& i, double first_edge,
                     double period, double t_return, double tolerance);

using Figures = std::vector<std::pair<std::string, double>>;

// UP/DN match over vcp, the pump bench, from dc_up.dat, dc_dn.dat and dc_both.dat in dir
Figures pump_figures(const std::string& dir);
// charge per locked cycle, reverse current, locked pulse width, charge gain near lock and the
// static phase error that the net charge gives at that gain, the pump_charge bench, from
// pulses.dat in dir
Figures pump_charge_figures(const std::string& dir);

// UP and DN current 50 mV from a rail, the pump rails bench, from rails.dat in dir
Figures pump_rails_figures(const std::string& dir);

// recovery of the net charge per locked cycle after vcp visits each rail, the pump recover
// bench, from recover.dat in dir
Figures pump_recover_figures(const std::string& dir);

// vcp ripple and replica swing of the closed-loop pump bench (pump_loop), from closed.dat in dir
Figures pump_loop_figures(const std::string& dir);

}  // namespace grain
