#include "margins.hpp"

#include <algorithm>
#include <limits>
#include <stdexcept>
#include <string>

namespace grain {

LinearLoop linear_at(const LoopBlocks& loop, double kvco, double vcp, int ratio, double divider_delay,
                     double control_pole) {
    const PumpValues& pump = loop.pump;
    double locked_offset;
    double kpd = pump_gain(pump, locked_offset);
    // the slope scales with the sources' current at this vcp
    double scale = (pump.up(vcp) + pump.down(vcp)) / (pump.up(pump.packet_vcp) + pump.down(pump.packet_vcp));
    LinearLoop linear;
    linear.filter = loop.filter;
    linear.kpd = kpd * scale;
    linear.kvco = kvco;
    linear.ratio = ratio;
    linear.delay = 0.5 / reference_hz + divider_delay;
    linear.reference = reference_hz;
    linear.control_pole = control_pole;
    return linear;
}

LoopMargins loop_margins(const Blocks& blocks) {
    LoopMargins out;
    out.bw_min_mhz = out.pm_min_deg = std::numeric_limits<double>::infinity();
    out.bw_max_mhz = 0;
    for (int ratio = 24; ratio <= 32; ++ratio) {
        double target = ratio * reference_hz;
        for (int band = 0; band < 8; ++band) {
            const Curve& curve = blocks.curves.band[band];
            double vcp;
            if (!curve.solve(target, vcp)) continue;
            double kvco = curve.slope(vcp);
            if (!(kvco > 0)) throw std::runtime_error("band " + std::to_string(band) + " tunes the wrong way");
            LinearLoop linear = linear_at(blocks.loop, kvco, vcp, ratio, blocks.divider_delay, blocks.control_pole);
            OperatingPoint p{band, ratio, vcp, kvco, linear.bandwidth_hz(), linear.phase_margin_deg()};
            out.points.push_back(p);
            out.bw_min_mhz = std::min(out.bw_min_mhz, p.bandwidth_hz / 1e6);
            out.bw_max_mhz = std::max(out.bw_max_mhz, p.bandwidth_hz / 1e6);
            out.pm_min_deg = std::min(out.pm_min_deg, p.margin_deg);
        }
    }
    for (int ratio = 24; ratio <= 32; ++ratio) {
        bool covered = false;
        for (const auto& p : out.points) covered = covered || p.ratio == ratio;
        if (!covered) throw std::runtime_error("no band makes N = " + std::to_string(ratio));
    }
    return out;
}

}  // namespace grain
