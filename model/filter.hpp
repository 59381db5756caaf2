// Loop filter state: R in series with C1, C2 across vcp, optionally held by the preset.
#pragma once

#include "params.hpp"

namespace grain {

struct FilterState {
    double vcp;  // V across C2
    double vz;   // V across C1
};

class LoopFilter {
public:
    explicit LoopFilter(const FilterValues& values) : v_(values) {}

    // exact state after h seconds of a constant current i into vcp, with the preset's Thevenin
    // source (v, r) on vcp when hold is set
    FilterState advance(const FilterState& x, double i, double h, bool hold = false, PresetValues preset = {0, 1}) const;

    // impedance seen by the pump at angular frequency w
    void impedance(double w, double& re, double& im) const;

    const FilterValues& values() const { return v_; }

private:
    FilterValues v_;
};

}  // namespace grain
