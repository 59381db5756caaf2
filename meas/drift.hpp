// Band drift between -40 and 125 C at fixed vcp.
#pragma once

#include <vector>

namespace grain {

struct DriftPoint {
    int band;
    int vcp_mv;
    double f_cold;  // Hz at -40 C
    double f_hot;   // Hz at 125 C
};

struct DriftFigures {
    double max_pct;  // largest |f_hot / f_cold - 1| x 100
    int worst_band;
    int worst_vcp_mv;
};

double drift_pct(const DriftPoint& point);

// Every band of 0 to 7 at every vcp of the grid exactly once, in any order.
DriftFigures band_drift(const std::vector<DriftPoint>& points, const std::vector<int>& grid_mv);

}  // namespace grain
