#include "drift.hpp"

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>

#include "command.hpp"
#include "vco.hpp"
#include "wave.hpp"

namespace grain {

double drift_pct(const DriftPoint& point) {
    if (!(point.f_cold > 0 && point.f_hot > 0))
        throw std::runtime_error("band " + std::to_string(point.band) + " at " + std::to_string(point.vcp_mv) +
                                 " mV has a frequency that is not positive");
    return 100 * (point.f_hot / point.f_cold - 1);
}

DriftFigures band_drift(const std::vector<DriftPoint>& points, const std::vector<int>& grid_mv) {
    std::map<std::pair<int, int>, int> seen;
    for (const auto& point : points) ++seen[{point.band, point.vcp_mv}];
    for (int band = 0; band <= 7; ++band)
        for (int mv : grid_mv)
            if (seen[{band, mv}] != 1)
                throw std::runtime_error("band " + std::to_string(band) + " at " + std::to_string(mv) + " mV appears " +
                                         std::to_string(seen[{band, mv}]) + " times, once expected");
    if (seen.size() != 8 * grid_mv.size()) throw std::runtime_error("a point lies outside the bands and vcp of the grid");

    DriftFigures figures{-1, -1, -1};
    for (const auto& point : points) {
        double drift = std::fabs(drift_pct(point));
        if (drift > figures.max_pct) figures = {drift, point.band, point.vcp_mv};
    }
    return figures;
}

namespace {

constexpr double settle_s = 2e-9;  // as the vco bench

double point_frequency(const std::string& side, int band, int mv) {
    const std::string path = run_dir() + "/" + side + "_b" + std::to_string(band) + "_v" + std::to_string(mv) + ".txt";
    Table wave = read_table(path);
    try {
        return oscillation_frequency(wave.col("time"), difference(wave.col("v(ring_p)"), wave.col("v(ring_n)")), settle_s);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

// measure vco-drift: cold_b<band>_v<mV>.txt and hot_b<band>_v<mV>.txt at 300, 600 and 900 mV
int drift_command(const std::vector<std::string>& args) {
    if (!args.empty()) throw std::runtime_error("usage: measure vco-drift");
    const std::vector<int> grid = {300, 600, 900};
    std::vector<DriftPoint> points;
    for (int band = 0; band <= 7; ++band)
        for (int mv : grid) {
            DriftPoint point{band, mv, point_frequency("cold", band, mv), point_frequency("hot", band, mv)};
            const std::string name = "_b" + std::to_string(band) + "_v" + std::to_string(mv);
            print_figure("f_cold" + name, point.f_cold / 1e9);
            print_figure("f_hot" + name, point.f_hot / 1e9);
            points.push_back(point);
        }
    for (const auto& point : points)
        if (point.vcp_mv == 600) print_figure("drift_b" + std::to_string(point.band) + "_v600_pct", drift_pct(point));

    DriftFigures figures = band_drift(points, grid);
    print_figure("drift_worst_band", figures.worst_band);
    print_figure("drift_worst_vcp_mv", figures.worst_vcp_mv);
    print_figure("drift_max_pct", figures.max_pct);
    return 0;
}

}  // namespace

GRAIN_COMMAND("vco-drift", drift_command);

}  // namespace grain
