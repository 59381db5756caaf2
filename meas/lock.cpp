#include "lock.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

#include "command.hpp"

namespace grain {

std::vector<EdgePair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                                 double period) {
    std::vector<EdgePair> pairs;
    for (double r : ref) {
        auto it = std::lower_bound(fb.begin(), fb.end(), r);
        double best = period;
        if (it != fb.end()) best = *it - r;
        if (it != fb.begin() && std::fabs(*(it - 1) - r) < std::fabs(best)) best = *(it - 1) - r;
        if (std::fabs(best) < period / 2) pairs.push_back({r, best});
    }
    return pairs;
}

std::vector<int> cycles_per_period(const std::vector<double>& input_edges,
                                   const std::vector<double>& fb_edges) {
    std::vector<int> counts;
    for (size_t k = 1; k < fb_edges.size(); ++k) {
        auto lo = std::lower_bound(input_edges.begin(), input_edges.end(), fb_edges[k - 1]);
        auto hi = std::lower_bound(input_edges.begin(), input_edges.end(), fb_edges[k]);
        counts.push_back(static_cast<int>(hi - lo));
    }
    return counts;
}

double tone_amplitude(const std::vector<double>& t, const std::vector<double>& v, double f,
                      double from, int periods) {
    double to = from + periods / f;
    if (t.empty() || from < t.front() || to > t.back())
        throw std::runtime_error("tone window lies outside the waveform");
    double re = 0, im = 0;
    const double w = 2 * M_PI * f;
    size_t i = std::lower_bound(t.begin(), t.end(), from) - t.begin();
    double prev_t = from, prev_v = interpolate(t, v, from);
    auto add = [&](double t1, double v1) {
        double dt = t1 - prev_t;
        re += 0.5 * (prev_v * std::cos(w * prev_t) + v1 * std::cos(w * t1)) * dt;
        im += 0.5 * (prev_v * std::sin(w * prev_t) + v1 * std::sin(w * t1)) * dt;
        prev_t = t1;
        prev_v = v1;
    };
    for (; i < t.size() && t[i] < to; ++i)
        if (t[i] > from) add(t[i], v[i]);
    add(to, interpolate(t, v, to));
    return 2 * std::hypot(re, im) / (to - from);
}

double spur_dbc(double kvco, double vm, double f) {
    double beta = kvco * vm / f;
    return 20 * std::log10(beta / 2);
}

namespace {

// the last reference edges, every one paired with a feedback edge
std::vector<EdgePair> locked_window(const std::vector<EdgePair>& pairs, const std::vector<double>& ref_edges,
                                    int cycles) {
    if (static_cast<int>(pairs.size()) < cycles) throw std::runtime_error("too few paired edges: the loop is not locked");
    if (ref_edges.empty() || pairs.back().ref != ref_edges.back() ||
        pairs[pairs.size() - cycles].ref != ref_edges[ref_edges.size() - cycles])
        throw std::runtime_error("a reference edge in the locked window has no feedback edge near it");
    return std::vector<EdgePair>(pairs.end() - cycles, pairs.end());
}

}  // namespace

PhaseFigures measure_phase(const Table& table, const LockSettings& s) {
    const auto& t = table.col("time");
    const auto& vcp = table.col("vcp");
    const auto& vc1 = table.col("vc1");
    auto ref_edges = crossings(t, table.col("ref"), s.vdd / 2, Edge::rise);
    auto fb_edges = crossings(t, table.col("fb"), s.vdd / 2, Edge::rise);
    auto pairs = pair_edges(ref_edges, fb_edges, s.ref_period);
    auto window = locked_window(pairs, ref_edges, s.window_cycles);

    PhaseFigures out{};
    double lo = window.front().offset, hi = lo, sum = 0;
    for (const auto& p : window) {
        lo = std::min(lo, p.offset);
        hi = std::max(hi, p.offset);
        sum += p.offset;
    }
    double mean = sum / window.size();
    out.drift_ps = (hi - lo) * 1e12;
    out.mean_offset_ps = mean * 1e12;
    out.static_phase_error_ps = std::fabs(mean) * 1e12;

    // net filter charge of each reference cycle against the phase error
    double settled = std::isnan(s.settled_offset) ? mean : s.settled_offset;
    for (size_t k = 0; k + 1 < pairs.size(); ++k) {
        double error = pairs[k].offset - settled;
        if (std::fabs(error) < s.sign_deadband) continue;
        double from = pairs[k].ref - s.ref_period / 4;
        double to = pairs[k + 1].ref - s.ref_period / 4;
        if (from < t.front()) continue;
        double charge = s.c2 * (interpolate(t, vcp, to) - interpolate(t, vcp, from)) +
                        s.c1 * (interpolate(t, vc1, to) - interpolate(t, vc1, from));
        ++out.judged_cycles;
        if (charge * error <= 0) ++out.sign_errors;
    }

    double f = 1 / s.ref_period;
    double vm = tone_amplitude(t, vcp, f, window.front().ref, s.window_cycles - 1);
    out.ripple_mv = vm * 1e3;
    out.ref_spur_dbc = spur_dbc(s.kvco, vm, f);
    return out;
}

HoldFigures measure_hold(const Table& table, const LockSettings& s) {
    const auto& t = table.col("time");
    auto ref_edges = crossings(t, table.col("ref"), s.vdd / 2, Edge::rise);
    auto fb_edges = crossings(t, table.col("fb"), s.vdd / 2, Edge::rise);
    auto ring_edges = crossings(t, table.col("ring"), 0.0, Edge::rise);
    auto window = locked_window(pair_edges(ref_edges, fb_edges, s.ref_period), ref_edges, s.window_cycles);

    HoldFigures out{};
    std::vector<double> window_fb;
    for (double e : fb_edges)
        if (e >= window.front().ref - s.ref_period / 2) window_fb.push_back(e);
    auto counts = cycles_per_period(ring_edges, window_fb);
    if (static_cast<int>(counts.size()) < s.window_cycles - 1) throw std::runtime_error("too few divided periods in the window");
    for (int c : counts) out.count_errors += (c != s.divide);
    out.counted_periods = static_cast<int>(counts.size());

    double from = window.front().ref, to = window.back().ref;
    out.power_mw = -1e3 * (s.vdd * average(t, table.col("idd"), from, to) +
                           s.vddh * average(t, table.col("iddh"), from, to));
    return out;
}

namespace {

// reference time and offset of every paired edge, for the lock transient plot
void write_offsets(const Table& table, const LockSettings& s, const std::string& path) {
    const auto& t = table.col("time");
    auto pairs = pair_edges(crossings(t, table.col("ref"), s.vdd / 2, Edge::rise),
                            crossings(t, table.col("fb"), s.vdd / 2, Edge::rise), s.ref_period);
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "time_us offset_ps vcp_v\n");
    for (const auto& p : pairs)
        std::fprintf(out, "%.6f %.3f %.6f\n", p.ref * 1e6, p.offset * 1e12, interpolate(t, table.col("vcp"), p.ref));
    std::fclose(out);
}

// measure settle FILE KVCO VDD: the settling run
int settle_command(const std::vector<std::string>& args) {
    if (args.size() != 3) throw std::runtime_error("usage: measure settle FILE KVCO_HZ_PER_V VDD");
    LockSettings settings;
    settings.kvco = parse_number(args[1]);
    settings.vdd = parse_number(args[2]);
    if (!(settings.kvco > 0)) throw std::runtime_error("the oscillator gain must be positive");
    Table table = read_table(args[0]);
    auto f = measure_phase(table, settings);
    write_offsets(table, settings, run_dir() + "/settle_offsets.txt");
    print_figure("drift_ps", f.drift_ps);
    print_figure("static_phase_error_ps", f.static_phase_error_ps);
    print_figure("settle_offset_ps", f.mean_offset_ps);
    print_figure("settle_sign_errors", f.sign_errors);
    print_figure("settle_judged_cycles", f.judged_cycles);
    print_figure("ripple_mv", f.ripple_mv);
    print_figure("ref_spur_dbc", f.ref_spur_dbc);
    return 0;
}

// measure hold FILE SETTLED_OFFSET VDD VDDH: ten reference cycles on transistors
int hold_command(const std::vector<std::string>& args) {
    if (args.size() != 4) throw std::runtime_error("usage: measure hold FILE SETTLED_OFFSET_S VDD VDDH");
    LockSettings settings;
    settings.kvco = 1;  // the spur is not taken from this run
    settings.settled_offset = parse_number(args[1]);
    settings.vdd = parse_number(args[2]);
    settings.vddh = parse_number(args[3]);
    Table table = read_table(args[0]);
    auto phase = measure_phase(table, settings);
    auto hold = measure_hold(table, settings);
    print_figure("count_errors", hold.count_errors);
    print_figure("counted_periods", hold.counted_periods);
    print_figure("sign_errors", phase.sign_errors);
    print_figure("judged_cycles", phase.judged_cycles);
    print_figure("hold_drift_ps", phase.drift_ps);
    print_figure("hold_offset_ps", phase.mean_offset_ps);
    print_figure("power_mw", hold.power_mw);
    return 0;
}

}  // namespace

GRAIN_COMMAND("settle", settle_command);
GRAIN_COMMAND("hold", hold_command);

}  // namespace grain
