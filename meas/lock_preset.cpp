#include "lock_preset.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

#include "command.hpp"
#include "vco.hpp"
#include "wave.hpp"

namespace grain {

int nearest_band(const std::vector<std::pair<int, double>>& band_frequencies, double target) {
    if (band_frequencies.empty()) throw std::runtime_error("no band was measured");
    int best = -1;
    double best_distance = 0;
    for (const auto& [band, frequency] : band_frequencies) {
        if (!(frequency > 0)) throw std::runtime_error("band " + std::to_string(band) + " has no frequency");
        double distance = std::fabs(std::log(frequency / target));
        if (best < 0 || distance < best_distance) {
            best = band;
            best_distance = distance;
        }
    }
    return best;
}

int band_search(const std::vector<double>& frequencies, double target) {
    if (frequencies.empty() || frequencies.size() > 8) throw std::runtime_error("band search needs 1 to 8 bands");
    for (size_t band = 1; band < frequencies.size(); ++band)
        if (!(frequencies[band] > frequencies[band - 1]))
            throw std::runtime_error("band " + std::to_string(band) + " does not run above the band below it");
    if (frequencies.back() <= target && frequencies.size() < 8) return -1;
    std::vector<std::pair<int, double>> bands;
    for (size_t band = 0; band < frequencies.size(); ++band) bands.push_back({static_cast<int>(band), frequencies[band]});
    return nearest_band(bands, target);
}

Preset preset_on_curve(std::vector<CurvePoint> curve, double target) {
    if (curve.size() < 3) throw std::runtime_error("a curve needs three points or more");
    std::sort(curve.begin(), curve.end(), [](const CurvePoint& a, const CurvePoint& b) { return a.vcp < b.vcp; });
    for (size_t k = 1; k < curve.size(); ++k)
        if (!(curve[k].frequency > curve[k - 1].frequency)) throw std::runtime_error("the curve does not rise with vcp");
    if (target < curve.front().frequency || target > curve.back().frequency)
        throw std::runtime_error("the band does not reach the target frequency");

    size_t hi = 1;
    while (curve[hi].frequency < target) ++hi;
    size_t lo = hi - 1;
    // third point: the neighbour nearer the target, inside the curve
    size_t first = lo;
    if (lo == 0) first = 0;
    else if (hi + 1 == curve.size()) first = lo - 1;
    else if (target - curve[lo].frequency < curve[hi].frequency - target) first = lo - 1;
    const auto& a = curve[first];
    const auto& b = curve[first + 1];
    const auto& c = curve[first + 2];

    // f = fb + slope (v - vb) + curvature (v - vb)^2, Newton from the linear estimate
    double s_ab = (b.frequency - a.frequency) / (b.vcp - a.vcp);
    double s_bc = (c.frequency - b.frequency) / (c.vcp - b.vcp);
    double curvature = (s_bc - s_ab) / (c.vcp - a.vcp);
    double slope_b = s_ab + curvature * (b.vcp - a.vcp);
    auto f = [&](double v) { return b.frequency + slope_b * (v - b.vcp) + curvature * (v - b.vcp) * (v - b.vcp); };
    auto df = [&](double v) { return slope_b + 2 * curvature * (v - b.vcp); };
    double v = curve[lo].vcp + (target - curve[lo].frequency) * (curve[hi].vcp - curve[lo].vcp) /
                                   (curve[hi].frequency - curve[lo].frequency);
    for (int i = 0; i < 20; ++i) v -= (f(v) - target) / df(v);
    if (!(df(v) > 0)) throw std::runtime_error("the fitted curve does not rise at the target");
    return {v, df(v), curvature};
}

double first_edge(const std::string& path, const std::string& column, double after, double level) {
    Table table = read_table(path);
    for (double t : crossings(table.col("time"), table.col(column), level, Edge::rise))
        if (t > after) return t;
    throw std::runtime_error("no rising edge of " + column + " after the given time in " + path);
}

double window_frequency(const Table& table, const std::string& column, double from, double to) {
    std::vector<double> inside;
    for (double t : crossings(table.col("time"), table.col(column), 0.0, Edge::rise))
        if (t >= from && t <= to) inside.push_back(t);
    if (inside.size() < 4) throw std::runtime_error("fewer than four cycles inside the window");
    return (inside.size() - 1) / (inside.back() - inside.front());
}

namespace {

// frequency of one curve point, written by the curve deck as NAME_b<band>_v<mV>.dat
double point_frequency(const std::string& prefix, int band, int millivolts) {
    Table table = read_table(run_dir() + "/" + prefix + "_b" + std::to_string(band) + "_v" +
                             std::to_string(millivolts) + ".dat");
    return oscillation_frequency(table.col("time"), table.col("ring"), 4e-9);
}

// measure lock-band PREFIX TARGET LAST: bands 0 to LAST at 600 mV; prints the band, or 'next'
int band_command(const std::vector<std::string>& args) {
    if (args.size() != 3) throw std::runtime_error("usage: measure lock-band PREFIX TARGET_HZ LAST_BAND");
    int last = static_cast<int>(parse_number(args[2]));
    if (last < 0 || last > 7) throw std::runtime_error("bands run from 0 to 7");
    std::vector<double> frequencies;
    for (int band = 0; band <= last; ++band) frequencies.push_back(point_frequency(args[0], band, 600));
    int band = band_search(frequencies, parse_number(args[1]));
    if (band < 0) std::printf("next\n");
    else std::printf("%d\n", band);
    return 0;
}

// measure lock-preset PREFIX BAND TARGET: 300 to 900 mV in 100 mV steps
int preset_command(const std::vector<std::string>& args) {
    if (args.size() != 3) throw std::runtime_error("usage: measure lock-preset PREFIX BAND TARGET_HZ");
    int band = static_cast<int>(parse_number(args[1]));
    std::vector<CurvePoint> curve;
    for (int mv = 300; mv <= 900; mv += 100) curve.push_back({mv / 1000.0, point_frequency(args[0], band, mv)});
    Preset preset = preset_on_curve(curve, parse_number(args[2]));
    std::printf("%.6f %.6g %.6g\n", preset.vcp, preset.kvco, preset.curvature);
    return 0;
}

// measure first-edge FILE AFTER [COLUMN LEVEL]
int first_edge_command(const std::vector<std::string>& args) {
    if (args.size() != 2 && args.size() != 4) throw std::runtime_error("usage: measure first-edge FILE AFTER [COLUMN LEVEL]");
    std::string column = args.size() == 4 ? args[2] : "fb";
    double level = args.size() == 4 ? parse_number(args[3]) : 0.6;
    std::printf("%.6e\n", first_edge(args[0], column, parse_number(args[1]), level));
    return 0;
}

// measure window-frequency FILE COLUMN FROM TO
int window_frequency_command(const std::vector<std::string>& args) {
    if (args.size() != 4) throw std::runtime_error("usage: measure window-frequency FILE COLUMN FROM TO");
    std::printf("%.8g\n", window_frequency(read_table(args[0]), args[1], parse_number(args[2]), parse_number(args[3])));
    return 0;
}

}  // namespace

GRAIN_COMMAND("window-frequency", window_frequency_command);
GRAIN_COMMAND("lock-band", band_command);
GRAIN_COMMAND("lock-preset", preset_command);
GRAIN_COMMAND("first-edge", first_edge_command);

}  // namespace grain
