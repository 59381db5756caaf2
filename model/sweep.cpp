#include "sweep.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <stdexcept>

#include "closed_loop.hpp"

namespace grain {

int searched_band(const BandCurves& curves, double preset_v, int ratio, double* margin) {
    double target = ratio * reference_hz, best = std::numeric_limits<double>::infinity(), next = best;
    int chosen = -1;
    for (int band = 0; band < 8; ++band) {
        double log_ratio = std::log(curves.frequency(band, preset_v) / target);
        double miss = log_ratio > 0 ? log_ratio - upper_band_favour : -log_ratio;
        if (miss < best) next = best, best = miss, chosen = band;
        else if (miss < next) next = miss;
    }
    if (margin) *margin = next - best;
    return chosen;
}

bool kept_point(const BandCurves& curves, double preset_v, int ratio, int& band, double& vcp) {
    double target = ratio * reference_hz;
    band = searched_band(curves, preset_v, ratio);
    if (curves.band[band].solve(target, vcp)) return true;
    double best = std::numeric_limits<double>::infinity();
    bool found = false;
    for (int b = 0; b < 8; ++b) {
        double v;
        if (curves.band[b].solve(target, v) && std::fabs(v - preset_v) < best)
            best = std::fabs(v - preset_v), band = b, vcp = v, found = true;
    }
    return found;
}

ModelFigures model_figures(const Blocks& blocks, const NoiseSources& noise, bool cold_starts) {
    ModelFigures out{};
    out.jitter_rms_ps = 0;
    out.band_room_pct = std::numeric_limits<double>::quiet_NaN();

    // BANDWIDTH AND MARGIN
    LoopMargins margins = loop_margins(blocks);
    out.points = margins.points;
    out.bw_min_mhz = margins.bw_min_mhz;
    out.bw_max_mhz = margins.bw_max_mhz;
    out.pm_min_deg = margins.pm_min_deg;

    // JITTER at the band the search keeps, or the band that locks nearest the preset
    for (int ratio = 24; ratio <= 32; ++ratio) {
        int band;
        double target = ratio * reference_hz, vcp;
        if (!kept_point(blocks.curves, blocks.loop.preset.v, ratio, band, vcp))
            throw std::runtime_error("no band makes N = " + std::to_string(ratio));
        double kvco = blocks.curves.slope(band, vcp);
        LinearLoop linear = linear_at(blocks.loop, kvco, vcp, ratio, blocks.divider_delay, blocks.control_pole);
        NoiseInputs in;
        in.sources = noise;
        in.f_out = target;
        double current = noise.v2i_current + noise.v2i_di_dv * (vcp - noise.vcp);
        in.sensitivity = (kvco / target) * (current / noise.v2i_di_dv);
        in.pump_on = blocks.loop.pump.reset;
        JitterPoint j{ratio, band, integrated_noise(linear, in), 0};
        j.jitter_ps = jitter_ps(j.shares, target);
        out.jitter.push_back(j);
        out.jitter_rms_ps = std::max(out.jitter_rms_ps, j.jitter_ps);
    }

    // LOCK TIME AND BAND ROOM: cold starts through the logic, from the preset's release
    if (cold_starts) {
        const BandCurves curves = blocks.curves;
        Oscillator ring = [curves](int band, double vcp, double) { return curves.frequency(band, vcp); };
        for (int ratio = 24; ratio <= 32; ++ratio) {
            ClosedLoop closed(blocks.loop, ring, blocks.divider_delay);
            closed.start(ratio);
            bool locked = closed.run_until_locked(120e-6);
            int kept_band = closed.loop.controls().band;
            if (closed.release_time >= 0) closed.run_until(std::max(closed.loop.time(), closed.release_time + 20e-6));
            double t = closed.lock_time();
            if (!locked || t < 0) {
                ++out.unlocked;
                out.lock_time_us.push_back(closed.loop.time() * 1e6);
                out.rooms.push_back(unlocked_room());
            } else {
                out.lock_time_us.push_back(t * 1e6);
                out.rooms.push_back(band_room(curves, kept_band, ratio * reference_hz));
            }
        }
        out.band_room_pct = least_room_pct(out.rooms);
    }
    return out;
}

void write_points(const ModelFigures& figures, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# model: every band and N that locks\n# band ratio vcp_v kvco_ghz_per_v bandwidth_mhz margin_deg\n";
    for (const auto& p : figures.points)
        out << p.band << ' ' << p.ratio << ' ' << p.vcp << ' ' << p.kvco / 1e9 << ' ' << p.bandwidth_hz / 1e6 << ' '
            << p.margin_deg << '\n';
    out << "# jitter estimate by source, rad^2 from 10 kHz to 50 MHz, at the band the search keeps\n";
    for (const auto& j : figures.jitter) {
        out << "# N " << j.ratio << " band " << j.band << " jitter_ps " << j.jitter_ps;
        for (const auto& s : j.shares) out << ' ' << s.source << ' ' << s.rad2;
        out << '\n';
    }
    for (size_t i = 0; i < figures.lock_time_us.size(); ++i)
        out << "# N " << 24 + i << " lock_time_us " << figures.lock_time_us[i] << '\n';
    out << "# band room at the band the logic kept: tuning left to 0.9 V and to 0.3 V, %\n";
    for (size_t i = 0; i < figures.rooms.size(); ++i) {
        const BandRoom& room = figures.rooms[i];
        out << "# N " << 24 + i;
        if (room.band < 0) {
            out << " not locked, counted as";
        } else {
            out << " band " << room.band << " vcp_v ";
            if (std::isnan(room.vcp))
                out << "none";
            else
                out << room.vcp;
        }
        out << " room_up_pct " << room.up_pct << " room_down_pct " << room.down_pct << '\n';
    }
}

}  // namespace grain
