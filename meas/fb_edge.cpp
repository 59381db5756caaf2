#include "fb_edge.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "command.hpp"
#include "divider.hpp"

namespace grain {

std::vector<double> transition_times(const std::vector<double>& t, const std::vector<double>& v,
                                     double low, double high, Edge edge, double after) {
    double lo = low + 0.1 * (high - low);
    double hi = low + 0.9 * (high - low);
    auto starts = crossings(t, v, edge == Edge::rise ? lo : hi, edge);
    auto ends = crossings(t, v, edge == Edge::rise ? hi : lo, edge);

    // Each edge ends at a far-level crossing and starts at the last near-level crossing
    // before it, so a ringing start does not stretch the edge.
    std::vector<double> times;
    for (double end : ends) {
        auto next = std::lower_bound(starts.begin(), starts.end(), end);
        if (next == starts.begin()) continue;
        double start = *(next - 1);
        if (start <= after) continue;
        times.push_back(end - start);
    }
    return times;
}

double stage_delay(const std::vector<double>& t, const std::vector<double>& pin,
                   const std::vector<double>& stage, double level, double after) {
    auto pin_edges = crossings(t, pin, level, Edge::rise);
    auto stage_edges = crossings(t, stage, level, Edge::fall);
    double sum = 0;
    int count = 0;
    for (double edge : pin_edges) {
        if (edge <= after) continue;
        auto next = std::upper_bound(stage_edges.begin(), stage_edges.end(), edge);
        if (next == stage_edges.end()) continue;
        sum += *next - edge;
        ++count;
    }
    if (count == 0) throw std::runtime_error("no input stage edge follows a pin edge");
    return sum / count;
}

namespace {

struct Rails {
    double low;
    double high;
};

Rails rails(const std::vector<double>& t, const std::vector<double>& v, double after,
            const std::string& name) {
    double low = 1e9, high = -1e9;
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= after) continue;
        low = std::min(low, v[i]);
        high = std::max(high, v[i]);
    }
    if (!(high - low > 0.5)) throw std::runtime_error(name + " does not swing");
    return {low, high};
}

double worst(const std::vector<double>& times, const std::string& what) {
    if (times.empty()) throw std::runtime_error("no full " + what + " edge");
    return *std::max_element(times.begin(), times.end());
}

}  // namespace

EdgeFigures measure_fb_edge(const Table& table, int ratio, double settle, size_t min_periods) {
    const auto& t = table.col("time");
    const auto& fb = table.col("v(fb)");
    const auto& ref = table.col("v(ref)");

    auto fb_rails = rails(t, fb, settle, "fb");
    auto ref_rails = rails(t, ref, settle, "ref");

    EdgeFigures figures;
    figures.fb_rise = worst(transition_times(t, fb, fb_rails.low, fb_rails.high, Edge::rise, settle), "fb rising");
    figures.fb_fall = worst(transition_times(t, fb, fb_rails.low, fb_rails.high, Edge::fall, settle), "fb falling");
    figures.ref_rise = worst(transition_times(t, ref, ref_rails.low, ref_rails.high, Edge::rise, settle), "ref rising");
    figures.ref_fall = worst(transition_times(t, ref, ref_rails.low, ref_rails.high, Edge::fall, settle), "ref falling");

    // INPUT STAGES
    // Both pins are judged at the middle of the reference's swing, the level of the loop's
    // phase error.
    double level = 0.5 * (ref_rails.low + ref_rails.high);
    double fb_delay = stage_delay(t, fb, table.col("v(xpfd.fbb)"), level, settle);
    double ref_delay = stage_delay(t, ref, table.col("v(xpfd.refb)"), level, settle);
    figures.phase_error = ref_delay - fb_delay;

    // COUNT
    auto input_rises = crossings(t, difference(table.col("v(in_p)"), table.col("v(in_n)")), 0.0, Edge::rise);
    auto fb_rises = crossings(t, fb, 0.5 * (fb_rails.low + fb_rails.high), Edge::rise);
    size_t skip = std::upper_bound(fb_rises.begin(), fb_rises.end(), settle) - fb_rises.begin();
    auto counts = cycles_per_period(input_rises, fb_rises, skip);
    if (counts.size() < min_periods)
        throw std::runtime_error(std::to_string(counts.size()) + " fb periods, " +
                                 std::to_string(min_periods) + " needed");
    figures.periods = static_cast<int>(counts.size());
    for (int count : counts)
        if (count != ratio) ++figures.count_errors;
    return figures;
}

namespace {

int fb_edge_command(const std::vector<std::string>& args) {
    const int ratio = 32;
    const double settle = 3e-9;  // s, supply ramp and first reload
    const size_t min_periods = 3;
    std::string dir = args.empty() ? run_dir() : args.front();

    auto figures = measure_fb_edge(read_table(dir + "/fb_edge.txt"), ratio, settle, min_periods);
    print_figure("fb_rise_ps", figures.fb_rise * 1e12);
    print_figure("fb_fall_ps", figures.fb_fall * 1e12);
    print_figure("fb_edge_ps", std::max(figures.fb_rise, figures.fb_fall) * 1e12);
    print_figure("ref_rise_ps", figures.ref_rise * 1e12);
    print_figure("ref_fall_ps", figures.ref_fall * 1e12);
    print_figure("edge_phase_error_ps", figures.phase_error * 1e12);
    print_figure("periods", figures.periods);
    print_figure("count_errors", figures.count_errors);
    return 0;
}

}  // namespace

GRAIN_COMMAND("fb-edge", fb_edge_command);

}  // namespace grain
