#pragma once

#include <vector>

namespace grain {

// Frequency from the rising zero crossings of a differential signal after settle_s.
// Throws when fewer than three crossings follow the settle time.
double oscillation_frequency(const std::vector<double>& t, const std::vector<double>& v_diff,
                             double settle_s);

struct BandPoint {
    int band;
    double vcp;        // V
    double frequency;  // Hz
};

struct BandFigures {
    double f_min;             // lowest frequency of the lowest band, Hz
    double f_max;             // highest frequency of the highest band, Hz
    double overlap_min_pct;   // least overlap of adjacent bands, share of the narrower band
    double kvco_min;          // least df/dvcp between neighbouring points, Hz/V
};

// Points may come in any order; every band needs two points or more, and two bands or more.
BandFigures band_figures(const std::vector<BandPoint>& table);

}  // namespace grain
