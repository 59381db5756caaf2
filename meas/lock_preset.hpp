// Band and control voltage that put the ring on the target frequency, from its measured curve.
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace grain {

struct CurvePoint {
    double vcp;
    double frequency;
};

struct Preset {
    double vcp;
    double kvco;       // slope of the curve at vcp, Hz/V
    double curvature;  // half the second derivative, Hz/V^2
};

// the band whose frequency at the mid-range control voltage lies nearest the target (by ratio)
int nearest_band(const std::vector<std::pair<int, double>>& band_frequencies, double target);

// bands 0, 1, ... measured so far at the mid-range control voltage, in order: the nearest band
// once the last one lies above the target or is band 7, otherwise -1 (measure the next band);
// throws when the frequency does not rise with the band
int band_search(const std::vector<double>& frequencies, double target);

// on the parabola through the bracketing points and the nearer neighbour; throws when the band misses it
Preset preset_on_curve(std::vector<CurvePoint> curve, double target);

// frequency from the rising zero crossings of a column inside [from, to]
double window_frequency(const Table& table, const std::string& column, double from, double to);

// first rising edge of a column after a time, at half the supply
double first_edge(const std::string& path, const std::string& column, double after, double level);

}  // namespace grain
