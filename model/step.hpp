// The model against the lock bench's settling run on the 250 ps phase step.
#pragma once

#include "../meas/wave.hpp"
#include "params.hpp"

namespace grain {

// the settling run's oscillator: f = target + kvco dv + curvature dv^2 around vlock
struct SettleFit {
    double target;     // Hz
    double kvco;       // Hz/V
    double curvature;  // Hz/V^2
    double vlock;      // V
    double ratio = 32;
};

struct StepFigures {
    double step_error_pct;
    double peak_deviation_v;     // transistor run's, over the compared span
    double model_offset_ps;      // mean locked offset of the model, fb - ref
    double model_spur_dbc;
    std::vector<double> sample_times, transistor_deviation, model_deviation;
};

// vcp at mid-period, each run against its own settled value (mean of its last ten samples);
// the largest difference over the first 1.5 us over the transistor run's peak deviation
double step_error_pct(const std::vector<double>& transistor, const std::vector<double>& model, size_t compared,
                      double& peak);

// reference spur from the static offset, the pump current, the filter and Kvco
double spur_dbc(const FilterValues& filter, double pump_current, double offset, double kvco, double reference);

// settle holds time, ref, fb and vcp; vdd sets the edge level
StepFigures compare_step(const LoopBlocks& loop, const Table& settle, const SettleFit& fit, double vdd);

}  // namespace grain
