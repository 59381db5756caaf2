#include "lock.hpp"

#include <algorithm>
#include <cmath>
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

LockFigures measure_lock(const Table& table, const LockSettings& s) {
    const auto& t = table.col("time");
    const auto& ref = table.col("v(ref)");
    const auto& fb = table.col("v(fb)");
    const auto& vcp = table.col("v(vcp)");
    const auto& vc1 = table.col("v(vc1)");
    const auto& ring = table.col("v(ring)");
    const auto& idd = table.col("i(vdd)");
    const auto& iddh = table.col("i(vddh)");

    auto ref_edges = crossings(t, ref, s.vdd / 2, Edge::rise);
    auto fb_edges = crossings(t, fb, s.vdd / 2, Edge::rise);
    auto ring_edges = crossings(t, ring, 0.0, Edge::rise);
    auto pairs = pair_edges(ref_edges, fb_edges, s.ref_period);

    const int n = s.window_cycles;
    if (static_cast<int>(pairs.size()) < n + 2) throw std::runtime_error("too few paired edges: the loop is not locked");
    // the window must be the last reference cycles, every one of them paired
    double window_start = ref_edges[ref_edges.size() - n];
    if (pairs[pairs.size() - n].ref != window_start)
        throw std::runtime_error("a reference edge in the locked window has no feedback edge near it");

    LockFigures out{};
    double lo = 1, hi = -1, sum = 0;
    for (size_t k = pairs.size() - n; k < pairs.size(); ++k) {
        lo = std::min(lo, pairs[k].offset);
        hi = std::max(hi, pairs[k].offset);
        sum += pairs[k].offset;
    }
    double mean = sum / n;
    out.drift_ps = (hi - lo) * 1e12;
    out.mean_offset_ps = mean * 1e12;
    out.static_phase_error_ps = std::fabs(mean) * 1e12;

    // divided periods inside the window
    std::vector<double> window_fb;
    for (double e : fb_edges)
        if (e >= window_start - s.ref_period / 2) window_fb.push_back(e);
    auto counts = cycles_per_period(ring_edges, window_fb);
    if (static_cast<int>(counts.size()) < n - 1) throw std::runtime_error("too few divided periods in the window");
    for (int c : counts) out.count_errors += (c != s.divide);
    out.counted_periods = static_cast<int>(counts.size());

    // net filter charge of each reference cycle against the phase error
    for (size_t k = 0; k + 1 < pairs.size(); ++k) {
        double error = pairs[k].offset - mean;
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
    double vm = tone_amplitude(t, vcp, f, window_start, n - 1);
    out.ripple_mv = vm * 1e3;
    out.ref_spur_dbc = spur_dbc(s.kvco, vm, f);

    double window_end = window_start + (n - 1) * s.ref_period;
    out.power_mw = -1e3 * (s.vdd * average(t, idd, window_start, window_end) +
                           s.vddh * average(t, iddh, window_start, window_end));
    return out;
}

namespace {

double number(const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end) throw std::runtime_error("not a number: " + text);
    return value;
}

// measure lock FILE KVCO [VDD VDDH]
int lock_command(const std::vector<std::string>& args) {
    if (args.size() < 2) throw std::runtime_error("usage: measure lock FILE KVCO_HZ_PER_V [VDD VDDH]");
    LockSettings settings;
    settings.kvco = number(args[1]);
    if (args.size() >= 4) {
        settings.vdd = number(args[2]);
        settings.vddh = number(args[3]);
    }
    if (!(settings.kvco > 0)) throw std::runtime_error("the oscillator gain must be positive");
    auto f = measure_lock(read_table(args[0]), settings);
    print_figure("drift_ps", f.drift_ps);
    print_figure("static_phase_error_ps", f.static_phase_error_ps);
    print_figure("mean_offset_ps", f.mean_offset_ps);
    print_figure("count_errors", f.count_errors);
    print_figure("counted_periods", f.counted_periods);
    print_figure("sign_errors", f.sign_errors);
    print_figure("judged_cycles", f.judged_cycles);
    print_figure("ripple_mv", f.ripple_mv);
    print_figure("ref_spur_dbc", f.ref_spur_dbc);
    print_figure("power_mw", f.power_mw);
    return 0;
}

}  // namespace

GRAIN_COMMAND("lock", lock_command);

}  // namespace grain
