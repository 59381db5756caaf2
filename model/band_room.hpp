// Tuning left on either side of a lock point, with vcp held inside 0.3 to 0.9 V.
#pragma once

#include <algorithm>
#include <vector>

#include "params.hpp"

namespace grain {

const double vcp_low = 0.3, vcp_high = 0.9;  // V, the tuning range a lock point must stay inside

struct BandRoom {
    int band;         // -1 where the cold start did not lock
    double vcp;       // V where the band makes the target; NaN where it does not within its curve
    double up_pct;    // f(0.9 V) / target - 1
    double down_pct;  // 1 - f(0.3 V) / target
    double least_pct() const { return std::min(up_pct, down_pct); }
};

BandRoom band_room(const BandCurves& curves, int band, double target_hz);

// A cold start that did not lock has no kept band. It counts as -100 % on both sides, below
// anything a locked band gives, so that the figure fails beside cold_starts_unlocked instead of
// ending the sweep and taking the other figures with it.
BandRoom unlocked_room();

// least of both rooms over every point; no points is an error
double least_room_pct(const std::vector<BandRoom>& rooms);

}  // namespace grain
