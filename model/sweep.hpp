// The model bench: every band and N linearised, jitter by source, lock time from preset codes.
#pragma once

#include <string>
#include <vector>

#include "band_room.hpp"
#include "linear.hpp"
#include "margins.hpp"
#include "params.hpp"

namespace grain {

struct JitterPoint {
    int ratio;
    int band;
    std::vector<NoiseShare> shares;
    double jitter_ps;
};

struct ModelFigures {
    std::vector<OperatingPoint> points;
    std::vector<JitterPoint> jitter;
    double bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_rms_ps;
    std::vector<double> lock_time_us;  // by N from 24
    int unlocked;  // cold starts that did not lock
    std::vector<BandRoom> rooms;  // by N from 24, at the band the logic kept
    double band_room_pct;
};

// ln f the band search allows a band above the target over one below it (UPPER_PRODUCT)
constexpr double upper_band_favour = 0.03;

// the band whose frequency at the preset voltage lies nearest N x 100 MHz, as the search keeps it;
// margin, if asked, is how much nearer it is in ln f than the next nearest band

int searched_band(const BandCurves& curves, double preset_v, int ratio, double* margin = nullptr);

// the band the search keeps for N and the vcp where it makes N x 100 MHz; where that band cannot,
// the band that can with its vcp nearest the preset. False when no band makes it.
bool kept_point(const BandCurves& curves, double preset_v, int ratio, int& band, double& vcp);

ModelFigures model_figures(const Blocks& blocks, const NoiseSources& noise, bool cold_starts);

void write_points(const ModelFigures& figures, const std::string& path);

}  // namespace grain
