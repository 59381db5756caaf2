#include "vco.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>

#include "command.hpp"
#include "wave.hpp"

namespace grain {

double oscillation_frequency(const std::vector<double>& t, const std::vector<double>& v_diff,
                             double settle_s) {
    auto edges = crossings(t, v_diff, 0.0, Edge::rise);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), settle_s));
    if (edges.size() < 3)
        throw std::runtime_error("fewer than three rising crossings after the settle time");
    return (edges.size() - 1) / (edges.back() - edges.front());
}

BandFigures band_figures(const std::vector<BandPoint>& table) {
    std::map<int, std::vector<BandPoint>> bands;
    for (const auto& point : table) bands[point.band].push_back(point);
    if (bands.size() < 2) throw std::runtime_error("band table holds fewer than two bands");

    BandFigures figures{};
    figures.overlap_min_pct = std::numeric_limits<double>::infinity();
    figures.kvco_min = std::numeric_limits<double>::infinity();

    // per-band range and slope
    std::vector<double> low, high;
    for (auto& entry : bands) {
        auto& points = entry.second;
        if (points.size() < 2)
            throw std::runtime_error("band " + std::to_string(entry.first) + " has fewer than two points");
        std::sort(points.begin(), points.end(),
                  [](const BandPoint& a, const BandPoint& b) { return a.vcp < b.vcp; });
        double lo = points.front().frequency, hi = lo;
        for (size_t i = 0; i < points.size(); ++i) {
            lo = std::min(lo, points[i].frequency);
            hi = std::max(hi, points[i].frequency);
            if (i == 0) continue;
            double dv = points[i].vcp - points[i - 1].vcp;
            if (dv <= 0) throw std::runtime_error("band table repeats a vcp point");
            figures.kvco_min = std::min(figures.kvco_min, (points[i].frequency - points[i - 1].frequency) / dv);
        }
        low.push_back(lo);
        high.push_back(hi);
    }

    // adjacent overlap
    for (size_t k = 0; k + 1 < low.size(); ++k) {
        double narrower = std::min(high[k] - low[k], high[k + 1] - low[k + 1]);
        if (narrower <= 0) throw std::runtime_error("a band does not tune");
        figures.overlap_min_pct = std::min(figures.overlap_min_pct, 100.0 * (high[k] - low[k + 1]) / narrower);
    }

    figures.f_min = low.front();
    figures.f_max = high.back();
    return figures;
}

namespace {

constexpr double settle_s = 2e-9;

std::string point_file(int band, int vcp_mv) {
    return run_dir() + "/vco_b" + std::to_string(band) + "_v" + std::to_string(vcp_mv) + ".txt";
}

int measure_vco(const std::vector<std::string>&) {
    std::vector<BandPoint> table;
    for (int band = 0; band <= 7; ++band) {
        for (int vcp_mv = 300; vcp_mv <= 900; vcp_mv += 100) {
            Table wave = read_table(point_file(band, vcp_mv));
            const auto& t = wave.col("time");
            double f = oscillation_frequency(t, difference(wave.col("v(ring_p)"), wave.col("v(ring_n)")), settle_s);
            table.push_back({band, vcp_mv / 1000.0, f});
            print_figure("f_b" + std::to_string(band) + "_v" + std::to_string(vcp_mv), f / 1e9);
        }
    }

    BandFigures figures = band_figures(table);
    print_figure("f_min_ghz", figures.f_min / 1e9);
    print_figure("f_max_ghz", figures.f_max / 1e9);
    print_figure("overlap_min_pct", figures.overlap_min_pct);
    print_figure("kvco_min_ghz_per_v", figures.kvco_min / 1e9);

    // power and levels at band 4, vcp 0.6 V
    Table wave = read_table(point_file(4, 600));
    const auto& t = wave.col("time");
    double end = t.back();
    std::vector<double> supply(t.size());
    for (size_t i = 0; i < t.size(); ++i)
        supply[i] = -(wave.col("i(vdd)")[i] * wave.col("v(vdd)")[i] + wave.col("i(vddh)")[i] * wave.col("v(vddh)")[i]);
    print_figure("power_mw", average(t, supply, settle_s, end) * 1e3);

    auto ring = difference(wave.col("v(ring_p)"), wave.col("v(ring_n)"));
    auto clock = difference(wave.col("v(clk_p)"), wave.col("v(clk_n)"));
    auto span = [&](const std::vector<double>& v) {
        double lo = std::numeric_limits<double>::infinity(), hi = -lo;
        for (size_t i = 0; i < t.size(); ++i)
            if (t[i] >= settle_s) { lo = std::min(lo, v[i]); hi = std::max(hi, v[i]); }
        return hi - lo;
    };
    print_figure("ring_cm_v", average(t, wave.col("v(ring_p)"), settle_s, end));
    print_figure("ring_swing_mv", span(wave.col("v(ring_p)")) * 1e3);
    print_figure("ring_diff_pp_mv", span(ring) * 1e3);
    print_figure("buffer_diff_pp_mv", span(clock) * 1e3);
    return 0;
}

}  // namespace

GRAIN_COMMAND("vco", measure_vco);

}  // namespace grain
