// The oscillator's control path from a vcp step: excess phase of a stepped run over a still one.
#pragma once

#include <string>
#include <vector>

namespace grain {

// Cycles the stepped run has gained on the still run at each of its rising crossings after the
// step, the still run's count taken as linear between its crossings. Both runs must cross at the
// same times ahead of the step, since they share nodesets and time steps.
struct ExcessPhase {
    std::vector<double> time;    // s after the step
    std::vector<double> cycles;
};

ExcessPhase excess_phase(const std::vector<double>& still, const std::vector<double>& stepped, double step_time);

// The excess phase approaches df (t - tau). The line is fitted over the last half of the record,
// and again over its last quarter to show that the record has settled.
struct ControlFit {
    double df;            // Hz
    double tau;           // s, delay of the asymptote behind the step
    double tau_late;      // s, the same from the last quarter
    double residual;      // s, rms misfit of the last half over df
    double span;          // s of record after the step
    double peak_ratio;    // largest frequency change over df, a sign of ringing
};

ControlFit fit_control_step(const ExcessPhase& excess);

// Throws unless df has the sign and, within 0.5 to 2, the size of predicted_df, the misfit is
// small and the record covers four tau and has settled.
void check_control_fit(const ControlFit& fit, double predicted_df);

// The record after the step that a rerun needs, in s: the fit's own span when it settles, else
// twice that or eight tau, whichever is longer, up to 320 ns.
double record_needed(const ControlFit& fit);

// the time of vcp's step: where the stepped run's vcp, less the still run's, first passes half its
// final value (mean of the last half); the still run's vcp must not move
struct VcpStep {
    double time;  // s
    double size;  // V
};

VcpStep vcp_step(const std::vector<double>& still_t, const std::vector<double>& still_vcp,
                 const std::vector<double>& stepped_t, const std::vector<double>& stepped_vcp);

}  // namespace grain
