#include "lock.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

#include "blocks.hpp"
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
    // The waveform is taken as the straight lines between its samples, and each line's product
    // with exp(-jwt) is integrated exactly, so that the steps may be uneven: the trapezoid rule
    // on v cos(wt) let a fraction of the 0.55 V level through on the settling run's 4 to 100 ps
    // steps and read 10.7 uV of ripple where the lines hold 0.83 uV.
    const double w = 2 * M_PI * f;
    const std::complex<double> j(0, 1);
    std::complex<double> sum = 0;
    double prev_t = from, prev_v = interpolate(t, v, from);
    auto add = [&](double t1, double v1) {
        double dt = t1 - prev_t;
        if (!(dt > 0)) return;
        double slope = (v1 - prev_v) / dt;
        std::complex<double> e0 = std::exp(-j * (w * prev_t)), e1 = std::exp(-j * (w * t1));
        // integral of (v0 + slope (t - t0)) exp(-jwt) from t0 to t1
        sum += prev_v * j * (e1 - e0) / w + slope * (dt * j * e1 / w + (e1 - e0) / (w * w));
        prev_t = t1;
        prev_v = v1;
    };
    for (size_t i = std::lower_bound(t.begin(), t.end(), from) - t.begin(); i < t.size() && t[i] < to; ++i)
        if (t[i] > from) add(t[i], v[i]);
    add(to, interpolate(t, v, to));
    return 2 * std::abs(sum) / (to - from);
}

double spur_dbc(double kvco, double vm, double f) {
    double beta = kvco * vm / f;
    return 20 * std::log10(beta / 2);
}

double next_edge_scale(double s1, double m1, double s2, double m2, double target) {
    if (!(s1 > 0 && s2 > 0 && m1 > 0 && m2 > 0 && target > 0)) throw std::runtime_error("edge scales and times must be positive");
    if (std::fabs(s1 - s2) < 1e-9 * s1) throw std::runtime_error("two trials at the same scale");
    double source2 = (m1 * m1 - m2 * m2) / (s1 * s1 - s2 * s2);
    if (!(source2 > 0)) throw std::runtime_error("the stand-in's edge at the pin does not grow with its source edge");
    double pin2 = m1 * m1 - s1 * s1 * source2;
    if (target * target <= pin2) throw std::runtime_error("the stand-in's pin is slower than the edge it must replay");
    return std::sqrt((target * target - pin2) / source2);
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

double balance_offset(const std::vector<double>& offsets, const std::vector<double>& charges, double window_mean,
                      double span) {
    if (offsets.size() != charges.size()) throw std::runtime_error("offsets and charges of different lengths");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t k = 0; k < offsets.size(); ++k) {
        if (std::fabs(offsets[k]) > span) continue;
        n += 1;
        sx += offsets[k];
        sy += charges[k];
        sxx += offsets[k] * offsets[k];
        sxy += offsets[k] * charges[k];
    }
    if (n < 4) return window_mean;
    double spread = sxx - sx * sx / n;
    if (!(spread > 0)) return window_mean;
    double slope = (sxy - sx * sy / n) / spread;
    if (!(slope > 0)) return window_mean;
    return (sx * slope - sy) / (n * slope);
}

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

    // net filter charge of each reference cycle
    std::vector<double> offsets, charges;
    for (size_t k = 0; k + 1 < pairs.size(); ++k) {
        double from = pairs[k].ref - s.ref_period / 4;
        double to = pairs[k + 1].ref - s.ref_period / 4;
        if (from < t.front()) continue;
        offsets.push_back(pairs[k].offset);
        charges.push_back(s.c2 * (interpolate(t, vcp, to) - interpolate(t, vcp, from)) +
                          s.c1 * (interpolate(t, vc1, to) - interpolate(t, vc1, from)));
    }

    // each cycle's charge against its error from the balance point
    double settled = s.settled_offset;
    if (std::isnan(settled)) settled = balance_offset(offsets, charges, mean);
    for (size_t k = 0; k < offsets.size(); ++k) {
        double error = offsets[k] - settled;
        if (std::fabs(error) < s.sign_deadband) continue;
        ++out.judged_cycles;
        if (charges[k] * error <= 0) ++out.sign_errors;
    }
    out.balance_offset_ps = settled * 1e12;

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

DividerStart divider_start(const Table& table, const LockSettings& s, double counters_up) {
    const auto& t = table.col("time");
    auto fb_edges = crossings(t, table.col("fb"), s.vdd / 2, Edge::rise);
    if (!fb_edges.empty() && fb_edges.front() < counters_up)
        throw std::runtime_error("fb crossed vdd/2 before the counters were up");
    auto counts = cycles_per_period(crossings(t, table.col("ring"), 0.0, Edge::rise), fb_edges);
    for (size_t k = 0; k < counts.size(); ++k)
        if (counts[k] == s.divide) return {fb_edges[k], static_cast<int>(k)};
    throw std::runtime_error("no divided period of N ring cycles in the run");
}

EdgeRates edge_rates(const Table& table, const std::string& column, double swing, double after) {
    if (!(swing > 0)) throw std::runtime_error("the swing must be positive");
    auto edges = transitions(table.col("time"), table.col(column), 0.1 * swing, 0.9 * swing, after);
    if (edges.rise.empty() || edges.fall.empty())
        throw std::runtime_error("no complete rising and falling edge of " + column + " after the given time");
    auto mean = [](const std::vector<double>& x) {
        double sum = 0;
        for (double v : x) sum += v;
        return sum / x.size();
    };
    return {mean(edges.rise), mean(edges.fall)};
}

double edge_error_pct(const EdgeRates& measured, const EdgeRates& standin) {
    if (!(measured.rise > 0 && measured.fall > 0 && standin.rise > 0 && standin.fall > 0))
        throw std::runtime_error("edge durations must be positive");
    double rise = std::fabs(standin.rise - measured.rise) / measured.rise;
    double fall = std::fabs(standin.fall - measured.fall) / measured.fall;
    return 100 * std::max(rise, fall);
}

namespace {

// one edge around its half-swing crossing at t0, within [lo, hi], until it is within 0.5% of a rail
void sample_edge(const std::vector<double>& t, const std::vector<double>& v, double swing, double t0,
                 double lo, double hi, double step, bool rising, std::vector<double>& times,
                 std::vector<double>& levels) {
    auto share = [&](double x) { return interpolate(t, v, x) / swing; };
    auto settled_low = [&](double x) { return rising ? share(x) < 0.005 : share(x) > 0.995; };
    auto settled_high = [&](double x) { return rising ? share(x) > 0.995 : share(x) < 0.005; };
    double start = t0, end = t0;
    while (start - step > lo && !settled_low(start)) start -= step;
    while (end + step < hi && !settled_high(end)) end += step;
    if (!settled_low(start) || !settled_high(end)) throw std::runtime_error("an edge does not settle within half a clock phase");
    for (double x = start; x <= end + step / 2; x += step) {
        times.push_back(x - t0);
        levels.push_back(std::min(1.0, std::max(0.0, share(x))));
    }
    levels.front() = rising ? 0 : 1;
    levels.back() = rising ? 1 : 0;
}

}  // namespace

EdgeShape edge_shape(const Table& table, const std::string& column, double swing, double after, double step) {
    if (!(swing > 0 && step > 0)) throw std::runtime_error("swing and step must be positive");
    const auto& t = table.col("time");
    const auto& v = table.col(column);
    auto rises = crossings(t, v, swing / 2, Edge::rise);
    auto falls = crossings(t, v, swing / 2, Edge::fall);
    auto rise = std::upper_bound(rises.begin(), rises.end(), after);
    if (rise == rises.end()) throw std::runtime_error("no rising edge of " + column + " after the given time");
    auto fall = std::upper_bound(falls.begin(), falls.end(), *rise);
    auto next = rise + 1;
    if (fall == falls.end() || next == rises.end() || *next < *fall)
        throw std::runtime_error("no whole period of " + column + " after the given time");
    double before = after;  // the fall ahead of this rise, where known
    auto previous = std::lower_bound(falls.begin(), falls.end(), *rise);
    if (previous != falls.begin()) before = std::max(after, *(previous - 1));

    EdgeShape shape;
    shape.high_time = *fall - *rise;
    sample_edge(t, v, swing, *rise, (before + *rise) / 2, (*rise + *fall) / 2, step, true, shape.rise_time, shape.rise_level);
    sample_edge(t, v, swing, *fall, (*rise + *fall) / 2, (*fall + *next) / 2, step, false, shape.fall_time, shape.fall_level);
    return shape;
}

PhaseTable standin_phase_table(const EdgeShape& shape, double frequency, double rise_scale, double fall_scale) {
    if (!(frequency > 0 && rise_scale > 0 && fall_scale > 0)) throw std::runtime_error("frequency and scales must be positive");
    if (shape.rise_time.empty() || shape.fall_time.empty()) throw std::runtime_error("the edge shape is empty");
    double duty = shape.high_time * frequency;
    PhaseTable table;
    table.offset = (1 - duty) / 2;
    auto add = [&](double phase, double level) {
        if (!(phase > 0 && phase < 1) || (!table.phase.empty() && !(phase > table.phase.back())))
            throw std::runtime_error("the stand-in's edges overlap or leave the period");
        table.phase.push_back(phase);
        table.level.push_back(level);
    };
    table.phase.push_back(0);
    table.level.push_back(0);
    for (size_t k = 0; k < shape.rise_time.size(); ++k)
        add(table.offset + shape.rise_time[k] * rise_scale * frequency, shape.rise_level[k]);
    for (size_t k = 0; k < shape.fall_time.size(); ++k)
        add(table.offset + duty + shape.fall_time[k] * fall_scale * frequency, shape.fall_level[k]);
    table.phase.push_back(1);
    table.level.push_back(0);
    return table;
}

std::vector<MidPeriodSample> mid_period_vcp(const Table& table, const LockSettings& s) {
    const auto& t = table.col("time");
    const auto& vcp = table.col("vcp");
    std::vector<MidPeriodSample> out;
    for (double edge : crossings(t, table.col("ref"), s.vdd / 2, Edge::rise)) {
        double at = edge + s.ref_period / 2;
        if (at > t.back()) break;
        out.push_back({at, interpolate(t, vcp, at)});
    }
    if (out.empty()) throw std::runtime_error("no reference cycle ends inside the run");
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

// the filter's capacitors from an AC run of the filter alone, for the charge of each cycle
void take_filter(LockSettings& settings, const std::string& filter_ac) {
    FilterRun run = fit_filter_run(read_table(filter_ac));
    settings.c1 = run.fit.c1;
    settings.c2 = run.fit.c2;
}

// measure settle FILE KVCO VDD FILTER_AC: the settling run
int settle_command(const std::vector<std::string>& args) {
    if (args.size() != 4) throw std::runtime_error("usage: measure settle FILE KVCO_HZ_PER_V VDD FILTER_AC");
    LockSettings settings;
    settings.kvco = parse_number(args[1]);
    settings.vdd = parse_number(args[2]);
    take_filter(settings, args[3]);
    if (!(settings.kvco > 0)) throw std::runtime_error("the oscillator gain must be positive");
    Table table = read_table(args[0]);
    auto f = measure_phase(table, settings);
    write_offsets(table, settings, run_dir() + "/settle_offsets.txt");
    print_figure("drift_ps", f.drift_ps);
    print_figure("static_phase_error_ps", f.static_phase_error_ps);
    print_figure("settle_offset_ps", f.mean_offset_ps);
    print_figure("settle_sign_errors", f.sign_errors);
    print_figure("settle_judged_cycles", f.judged_cycles);
    print_figure("settle_balance_ps", f.balance_offset_ps);
    print_figure("ripple_mv", f.ripple_mv);
    print_figure("ref_spur_dbc", f.ref_spur_dbc);
    return 0;
}

// measure hold FILE SETTLED_OFFSET VDD VDDH FILTER_AC: ten reference cycles on transistors
int hold_command(const std::vector<std::string>& args) {
    if (args.size() != 5) throw std::runtime_error("usage: measure hold FILE SETTLED_OFFSET_S VDD VDDH FILTER_AC");
    LockSettings settings;
    settings.kvco = 1;  // the spur is not taken from this run
    settings.settled_offset = parse_number(args[1]);
    settings.vdd = parse_number(args[2]);
    settings.vddh = parse_number(args[3]);
    take_filter(settings, args[4]);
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

// measure divider-start FILE VDD COUNTERS_UP: edge and the fb edges ahead of it
int divider_start_command(const std::vector<std::string>& args) {
    if (args.size() != 3) throw std::runtime_error("usage: measure divider-start FILE VDD COUNTERS_UP_S");
    LockSettings settings;
    settings.vdd = parse_number(args[1]);
    auto start = divider_start(read_table(args[0]), settings, parse_number(args[2]));
    std::printf("%.6e %d\n", start.edge, start.edges_before);
    return 0;
}

// measure edges FILE COLUMN SWING AFTER: mean 10-90% rise and fall, s
int edges_command(const std::vector<std::string>& args) {
    if (args.size() != 4) throw std::runtime_error("usage: measure edges FILE COLUMN SWING AFTER");
    auto rates = edge_rates(read_table(args[0]), args[1], parse_number(args[2]), parse_number(args[3]));
    std::printf("%.6e %.6e\n", rates.rise, rates.fall);
    return 0;
}

// measure edge-scale S1 M1 S2 M2 TARGET: the stand-in's next source-edge scale
int edge_scale_command(const std::vector<std::string>& args) {
    if (args.size() != 5) throw std::runtime_error("usage: measure edge-scale S1 M1 S2 M2 TARGET");
    std::vector<double> x;
    for (const auto& a : args) x.push_back(parse_number(a));
    std::printf("%.6g\n", next_edge_scale(x[0], x[1], x[2], x[3], x[4]));
    return 0;
}

// measure edge-match RISE FALL STANDIN_RISE STANDIN_FALL: transistor fb against the stand-in
int edge_match_command(const std::vector<std::string>& args) {
    if (args.size() != 4) throw std::runtime_error("usage: measure edge-match RISE FALL STANDIN_RISE STANDIN_FALL");
    EdgeRates measured{parse_number(args[0]), parse_number(args[1])};
    EdgeRates standin{parse_number(args[2]), parse_number(args[3])};
    double error = edge_error_pct(measured, standin);
    print_figure("fb_rise_ps", measured.rise * 1e12);
    print_figure("fb_fall_ps", measured.fall * 1e12);
    print_figure("standin_rise_ps", standin.rise * 1e12);
    print_figure("standin_fall_ps", standin.fall * 1e12);
    print_figure("fb_edge_error_pct", error);
    return 0;
}

// measure standin-shape FILE SWING AFTER FREQUENCY RISE_SCALE FALL_SCALE OUT: prints the phase
// offset of the rising edge and writes the pwl pairs, as continuation lines, to OUT
int standin_shape_command(const std::vector<std::string>& args) {
    if (args.size() != 7)
        throw std::runtime_error("usage: measure standin-shape FILE SWING AFTER FREQUENCY RISE_SCALE FALL_SCALE OUT");
    auto shape = edge_shape(read_table(args[0]), "fb", parse_number(args[1]), parse_number(args[2]), 4e-12);
    auto table = standin_phase_table(shape, parse_number(args[3]), parse_number(args[4]), parse_number(args[5]));
    std::FILE* out = std::fopen(args[6].c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + args[6]);
    for (size_t k = 0; k < table.phase.size(); ++k)
        std::fprintf(out, "+ %.8f, %.5f%s\n", table.phase[k], table.level[k], k + 1 < table.phase.size() ? "," : "");
    if (std::fclose(out) != 0) throw std::runtime_error("cannot write " + args[6]);
    std::printf("%.8f\n", table.offset);
    return 0;
}

// measure mid-period FILE VDD OUT: vcp once a reference cycle, for the model comparison
int mid_period_command(const std::vector<std::string>& args) {
    if (args.size() != 3) throw std::runtime_error("usage: measure mid-period FILE VDD OUT");
    LockSettings settings;
    settings.vdd = parse_number(args[1]);
    auto samples = mid_period_vcp(read_table(args[0]), settings);
    std::FILE* out = std::fopen(args[2].c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + args[2]);
    std::fprintf(out, "cycle time_us vcp_v\n");
    for (size_t k = 0; k < samples.size(); ++k)
        std::fprintf(out, "%zu %.6f %.6f\n", k, samples[k].time * 1e6, samples[k].vcp);
    if (std::fclose(out) != 0) throw std::runtime_error("cannot write " + args[2]);
    print_figure("mid_period_samples", samples.size());
    return 0;
}

}  // namespace

GRAIN_COMMAND("divider-start", divider_start_command);
GRAIN_COMMAND("edges", edges_command);
GRAIN_COMMAND("edge-match", edge_match_command);
GRAIN_COMMAND("edge-scale", edge_scale_command);
GRAIN_COMMAND("standin-shape", standin_shape_command);
GRAIN_COMMAND("mid-period", mid_period_command);
GRAIN_COMMAND("settle", settle_command);
GRAIN_COMMAND("hold", hold_command);

}  // namespace grain
