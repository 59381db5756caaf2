// The loop linearised at every band and N that locks: bandwidth and phase margin.
#pragma once

#include <vector>

#include "linear.hpp"
#include "params.hpp"

namespace grain {

const double reference_hz = 100e6;

struct OperatingPoint {
    int band;
    int ratio;
    double vcp;      // V where the band makes N x 100 MHz
    double kvco;     // Hz/V
    double bandwidth_hz;
    double margin_deg;
};

struct LoopMargins {
    std::vector<OperatingPoint> points;
    double bw_min_mhz, bw_max_mhz, pm_min_deg;
};

// control_pole in Hz; infinity leaves the oscillator's control path out
LinearLoop linear_at(const LoopBlocks& loop, double kvco, double vcp, int ratio, double divider_delay,
                     double control_pole);

// every band that makes N x 100 MHz for N from 24 to 32; throws when no band makes some N
LoopMargins loop_margins(const Blocks& blocks);

}  // namespace grain
