// Phase noise and jitter sources of the loop, estimated from kicked transients and .noise runs.
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "wave.hpp"

namespace grain {

// .NOISE SPECTRA
// One ngspice .noise plot written as an ASCII raw file. Densities are squared here: the output and
// every instance's share of it in (output unit)^2/Hz.
struct NoiseSpectrum {
    std::vector<double> frequency;
    std::vector<double> output;
    std::map<std::string, std::vector<double>> instances;  // by instance path, e.g. xvco.xq1a
};

NoiseSpectrum read_noise_raw(const std::string& path);

// output-referred sum over the instances that select() accepts
std::vector<double> instance_sum(const NoiseSpectrum& spectrum,
                                 const std::function<bool(const std::string&)>& select);

// S(f) = white * (1 + corner / f), fitted by least squares on the relative error in [low, high]
struct WhiteCorner {
    double white;
    double corner;       // Hz
    double worst_error;  // largest |fit / S - 1| in the band
};
WhiteCorner fit_white_corner(const std::vector<double>& frequency, const std::vector<double>& density,
                             double low, double high);

// median of a density over [low, high]
double band_median(const std::vector<double>& frequency, const std::vector<double>& density,
                   double low, double high);

// IMPULSE SENSITIVITY
struct Kick {
    double time;    // centre of the charge pulse, s
    double charge;  // C
    bool check;     // member of the linearity pair
};

std::vector<Kick> read_kicks(const std::string& path);

struct KickResponse {
    double phase;        // cycles after a rising zero crossing of the reference signal, [0, 1)
    double sensitivity;  // phase advance over charge, rad/C
    double charge;
    bool check;
};

// Each kick's phase shift from the rising and falling zero crossings of reference on either side of
// it: up to (spacing - recovery) crossings before and as many after the recovery cycles, fitted
// with a common line and curvature and a step at the kick. Crossings before settle are not used.
// Throws when a side holds fewer than two crossings of either sense.
std::vector<KickResponse> kick_responses(const std::vector<double>& t, const std::vector<double>& reference,
                                         const std::vector<Kick>& kicks, double settle, double spacing_cycles,
                                         double recovery_cycles);

// values at phases of one cycle, linear between them and periodic, on a grid of points
std::vector<double> periodic_grid(const std::vector<double>& phases, const std::vector<double>& values,
                                  size_t points);

// each kick's sensitivity, on a grid over one cycle
std::vector<double> sensitivity_grid(const std::vector<KickResponse>& responses, size_t points);

// widest gap between neighbouring kick phases around the cycle, cycles
double largest_phase_gap(const std::vector<double>& phases);

// throws when the phases leave a gap above two planned spacings (2 / kicks)
void check_kick_coverage(const std::vector<double>& phases, int kicks);

// mean period of the rising zero crossings of reference after from
double run_period(const std::vector<double>& t, const std::vector<double>& reference, double from);

// ring noise from the sensitivity of one node (s, rad/C on a grid over the cycle) and the
// differential and common-mode noise currents of its stage on the same grid: white parts as A^2/Hz,
// flicker parts as A^2 (density times frequency). Currents i_p = i_cm + i_dm and
// i_n = i_cm - i_dm enter the two nodes. The other node has the same sensitivity half a cycle
// later, and the other stages repeat the first.
struct StageNoise {
    std::vector<double> white_dm, white_cm;
    std::vector<double> flicker_dm, flicker_cm;
};
struct RingNoise {
    double y_white;   // fractional frequency noise, 1/Hz
    double y_corner;  // Hz
};
RingNoise ring_noise(const std::vector<double>& sensitivity, const StageNoise& stage, int stages, double f0);

// PLAN OF THE KICKED RUN
// levels of the six ring nodes at one phase
struct FreezePoint {
    double phase;                // cycles
    std::vector<double> levels;  // V, in the order of freeze_nodes
};
extern const std::vector<std::string> freeze_nodes;

struct KickPlan {
    double period;      // s
    double pre_high;    // prescaler output levels, V
    double pre_low;
    double node_cap;    // kicked node, from the calibration kick, F
    double node_swing;  // peak to peak, V
    double kick_charge; // C
    double pair_phase;  // of the linearity pair, cycles
    double origin;      // rising crossing the kicks are timed from, s
    double stop;        // s
    double step;        // s
    std::vector<Kick> kicks;
    std::vector<FreezePoint> freeze;  // eight phases over the first half cycle
};

// columns: time, the freeze nodes, v(pre_p). A kick_period above zero times the kicks instead of
// the pre-run's period.
KickPlan plan_kicks(const Table& pre_run, const Kick& calibration, double settle, int phases, int spacing,
                    double kick_period = 0);

// LOOP FILTER
// Y(f) = j w C2 + j w C1 / (1 + j w R C1), fitted to an admittance sweep
struct FilterFit {
    double r, c1, c2;
    double worst_error;  // largest |Y_fit / Y - 1|
};
FilterFit fit_filter(const std::vector<double>& frequency, const std::vector<double>& real,
                     const std::vector<double>& imag);

// DIVIDER
// jitter of one switching stage: its noise current integrated on its node over one 10-90% edge
// (0.8 swing C / I), over the edge current
double stage_jitter(double noise_current, double edge_current, double node_cap, double swing);

// OSCILLATOR
// Phase noise L(offset) in dBc/Hz on a carrier of the oscillator whose sources give these
// one-sided densities of relative frequency noise S_y (1/Hz) at that offset:
// L = 10 log10(sum S_y * carrier^2 / (2 offset^2)). Throws on an empty list or a density that is
// not positive and finite.
double oscillator_noise_dbc(const std::vector<double>& relative_densities, double carrier, double offset);

}  // namespace grain
