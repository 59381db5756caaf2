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
    double settled_offset = NAN;     // offset the loop settles to; the window mean when unknown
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
    double ripple_mv;
    double ref_spur_dbc;
};

struct HoldFigures {
    int count_errors;
    int counted_periods;
    double power_mw;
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

// columns: time ref fb vcp vc1
PhaseFigures measure_phase(const Table& table, const LockSettings& settings);

// columns: time ref fb ring idd iddh (supply currents as ngspice gives them, negative out of a source)
HoldFigures measure_hold(const Table& table, const LockSettings& settings);

}  // namespace grain
