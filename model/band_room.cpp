#include "band_room.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace grain {

BandRoom band_room(const BandCurves& curves, int band, double target_hz) {
    if (!(target_hz > 0) || !std::isfinite(target_hz)) throw std::runtime_error("band room: target not a positive frequency");
    double top = curves.frequency(band, vcp_high), bottom = curves.frequency(band, vcp_low);
    if (!(top > 0 && bottom > 0) || !std::isfinite(top) || !std::isfinite(bottom))
        throw std::runtime_error("band room: band " + std::to_string(band) + " has no positive frequency at 0.3 or 0.9 V");

    BandRoom room{band, std::numeric_limits<double>::quiet_NaN(), 100 * (top / target_hz - 1),
                  100 * (1 - bottom / target_hz)};
    double vcp;
    if (curves.band[band].solve(target_hz, vcp)) room.vcp = vcp;
    return room;
}

BandRoom unlocked_room() { return {-1, std::numeric_limits<double>::quiet_NaN(), -100, -100}; }

double least_room_pct(const std::vector<BandRoom>& rooms) {
    if (rooms.empty()) throw std::runtime_error("band room: no lock points");
    double least = std::numeric_limits<double>::infinity();
    for (const auto& room : rooms) least = std::min(least, room.least_pct());
    return least;
}

}  // namespace grain
