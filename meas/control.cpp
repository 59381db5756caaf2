#include "control.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

#include "blocks.hpp"
#include "command.hpp"
#include "wave.hpp"

namespace grain {

namespace {

const double pi = 3.14159265358979323846;
const double same_edge = 0.1e-12;     // s, largest difference of the two runs' crossings ahead of the step
const double least_vcp_step = 1e-3;   // V
const double still_drift = 0.05;      // share of the step the still run's vcp may move by
const double spans_of_tau = 4;        // record after the step, in tau
const double misfit_share = 0.05;     // of tau, rms misfit of the last half
const double misfit_floor = 0.25e-9;  // s, the same where tau is short and ringing dominates
const double settle_share = 0.03;     // of tau, last quarter against last half
const double settle_floor = 0.1e-9;   // s
const int peak_cycles = 8;            // crossings over which the frequency change is taken
const double longest_span = 320e-9;   // s after the step that a rerun may ask for

std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

void require_ascending(const std::vector<double>& times, const std::string& name) {
    for (size_t k = 1; k < times.size(); ++k)
        if (!(times[k] > times[k - 1])) throw std::runtime_error(name + " crossings out of order");
}

struct Line {
    double slope, intercept, rms;
};

Line fit_line(const ExcessPhase& excess, double from) {
    double n = 0, sx = 0, sy = 0;
    for (size_t k = 0; k < excess.time.size(); ++k)
        if (excess.time[k] >= from) ++n, sx += excess.time[k], sy += excess.cycles[k];
    if (n < 8) throw std::runtime_error("fewer than 8 crossings in the fit window from " + text(from) + " s");
    const double mx = sx / n, my = sy / n;
    double sxx = 0, sxy = 0;
    for (size_t k = 0; k < excess.time.size(); ++k)
        if (excess.time[k] >= from) {
            sxx += (excess.time[k] - mx) * (excess.time[k] - mx);
            sxy += (excess.time[k] - mx) * (excess.cycles[k] - my);
        }
    Line line{sxy / sxx, 0, 0};
    line.intercept = my - line.slope * mx;
    double squares = 0;
    for (size_t k = 0; k < excess.time.size(); ++k)
        if (excess.time[k] >= from) {
            double miss = excess.cycles[k] - line.slope * excess.time[k] - line.intercept;
            squares += miss * miss;
        }
    line.rms = std::sqrt(squares / n);
    return line;
}

}  // namespace

// EXCESS PHASE

ExcessPhase excess_phase(const std::vector<double>& still, const std::vector<double>& stepped, double step_time) {
    require_ascending(still, "still run's");
    require_ascending(stepped, "stepped run's");
    const size_t before = std::lower_bound(still.begin(), still.end(), step_time) - still.begin();
    const size_t stepped_before = std::lower_bound(stepped.begin(), stepped.end(), step_time) - stepped.begin();
    if (before < 3) throw std::runtime_error("the ring crosses fewer than three times before the step");
    if (before != stepped_before)
        throw std::runtime_error("the runs cross " + std::to_string(before) + " and " + std::to_string(stepped_before) +
                                 " times before the step");
    for (size_t k = 0; k < before; ++k)
        if (std::fabs(still[k] - stepped[k]) > same_edge)
            throw std::runtime_error("the runs part before the step, at " + text(still[k]) + " s");

    ExcessPhase excess;
    for (size_t k = before; k < stepped.size() && stepped[k] <= still.back(); ++k) {
        const double t = stepped[k];
        const size_t next = std::upper_bound(still.begin(), still.end(), t) - still.begin();
        const size_t j = std::min(next, still.size() - 1) - 1;
        const double count = j + (t - still[j]) / (still[j + 1] - still[j]);
        excess.time.push_back(t - step_time);
        excess.cycles.push_back(double(k) - count);
    }
    if (excess.time.size() < 16) throw std::runtime_error("fewer than 16 crossings after the step");
    return excess;
}

// ASYMPTOTE

ControlFit fit_control_step(const ExcessPhase& excess) {
    if (excess.time.size() != excess.cycles.size() || excess.time.empty())
        throw std::runtime_error("excess phase is empty or uneven");
    ControlFit fit{};
    fit.span = excess.time.back();

    const Line half = fit_line(excess, fit.span / 2);
    const Line quarter = fit_line(excess, 0.75 * fit.span);
    if (!(std::fabs(half.slope) > 0)) throw std::runtime_error("the step does not move the frequency");
    fit.df = half.slope;
    fit.tau = -half.intercept / half.slope;
    fit.tau_late = -quarter.intercept / quarter.slope;
    fit.residual = half.rms / std::fabs(half.slope);

    const auto& x = excess.time;
    const auto& e = excess.cycles;
    fit.peak_ratio = -std::numeric_limits<double>::infinity();
    for (size_t k = 0; k + peak_cycles < x.size(); ++k)
        fit.peak_ratio = std::max(fit.peak_ratio, (e[k + peak_cycles] - e[k]) / (x[k + peak_cycles] - x[k]) / fit.df);
    if (!std::isfinite(fit.tau) || !std::isfinite(fit.tau_late) || !std::isfinite(fit.peak_ratio))
        throw std::runtime_error("the asymptote fit is not finite");
    return fit;
}

void check_control_fit(const ControlFit& fit, double predicted_df) {
    if (!std::isfinite(predicted_df) || predicted_df == 0) throw std::runtime_error("no frequency step predicted");
    const double ratio = fit.df / predicted_df;
    if (!(ratio >= 0.5 && ratio <= 2))
        throw std::runtime_error("the frequency moved by " + text(fit.df) + " Hz where the band's slope gives " +
                                 text(predicted_df) + " Hz");
    if (!(fit.tau > 0)) throw std::runtime_error("the excess phase leads the step (tau " + text(fit.tau) + " s)");

    const double misfit = std::max(misfit_share * fit.tau, misfit_floor);
    if (!(fit.residual <= misfit))
        throw std::runtime_error("the excess phase misses its asymptote by " + text(fit.residual) + " s rms, more than " +
                                 text(misfit) + " s");
    if (!(fit.span >= spans_of_tau * fit.tau))
        throw std::runtime_error("the record runs " + text(fit.span) + " s after the step, under four tau of " +
                                 text(fit.tau) + " s");
    if (!(std::fabs(fit.tau_late - fit.tau) <= std::max(settle_share * fit.tau, settle_floor)))
        throw std::runtime_error("the record has not settled: tau " + text(fit.tau) + " s from the last half, " +
                                 text(fit.tau_late) + " s from the last quarter");
}

double record_needed(const ControlFit& fit) {
    const bool settled = fit.span >= spans_of_tau * fit.tau &&
                         fit.residual <= std::max(misfit_share * fit.tau, misfit_floor) &&
                         std::fabs(fit.tau_late - fit.tau) <= std::max(settle_share * fit.tau, settle_floor);
    if (settled || !(fit.tau > 0) || fit.span >= longest_span) return fit.span;
    return std::min(longest_span, std::max(2 * fit.span, 8 * fit.tau));
}

// VCP STEP

VcpStep vcp_step(const std::vector<double>& still_t, const std::vector<double>& still_vcp,
                 const std::vector<double>& stepped_t, const std::vector<double>& stepped_vcp) {
    if (stepped_t.size() != stepped_vcp.size() || stepped_t.size() < 2) throw std::runtime_error("bad vcp trace");
    std::vector<double> change(stepped_t.size());
    for (size_t k = 0; k < stepped_t.size(); ++k) change[k] = stepped_vcp[k] - interpolate(still_t, still_vcp, stepped_t[k]);

    VcpStep step{};
    step.size = average(stepped_t, change, stepped_t.back() / 2, stepped_t.back());
    if (!(std::fabs(step.size) >= least_vcp_step))
        throw std::runtime_error("vcp steps by " + text(step.size) + " V, under " + text(least_vcp_step) + " V");
    auto [low, high] = std::minmax_element(still_vcp.begin(), still_vcp.end());
    if (*high - *low > still_drift * std::fabs(step.size))
        throw std::runtime_error("the still run's vcp moves by " + text(*high - *low) + " V");

    for (double& value : change) value *= step.size > 0 ? 1 : -1;
    auto passes = crossings(stepped_t, change, std::fabs(step.size) / 2, Edge::rise);
    if (passes.empty()) throw std::runtime_error("vcp never reaches half its step");
    step.time = passes.front();
    return step;
}

// COMMAND

namespace {

std::string part_path(const std::string& name) { return run_dir() + "/" + name; }

int band_argument(const std::string& word) {
    const double number = parse_number(word);
    if (number != std::round(number) || number < 0 || number > 7) throw std::runtime_error("no band " + word);
    return int(number);
}

struct BandRuns {
    VcpStep step;
    double vcp;  // V, mean of the still run
    ControlFit fit;
};

BandRuns band_runs(int band) {
    const std::string name = "control_b" + std::to_string(band);
    Table still = read_table(part_path(name + "_still.txt"));
    Table stepped = read_table(part_path(name + "_step.txt"));
    const auto& ts = still.col("time");
    const auto& tp = stepped.col("time");
    BandRuns runs;
    runs.step = vcp_step(ts, still.col("v(vcp)"), tp, stepped.col("v(vcp)"));
    runs.vcp = average(ts, still.col("v(vcp)"), ts.front(), ts.back());
    auto still_edges = crossings(ts, difference(still.col("v(ring_p)"), still.col("v(ring_n)")), 0.0, Edge::rise);
    auto stepped_edges = crossings(tp, difference(stepped.col("v(ring_p)"), stepped.col("v(ring_n)")), 0.0, Edge::rise);
    runs.fit = fit_control_step(excess_phase(still_edges, stepped_edges, runs.step.time));
    return runs;
}

// df/dvcp at vcp from the curve points either side of it
double band_slope(const ParameterSet& curves, int band, double vcp) {
    const auto& v = curves.at("band_vcp_v");
    const auto& f = curves.at("band_hz_" + std::to_string(band));
    for (size_t k = 1; k + 1 < v.size(); ++k)
        if (std::fabs(v[k] - vcp) < 5e-3) return (f[k + 1] - f[k - 1]) / (v[k + 1] - v[k - 1]);
    throw std::runtime_error("band_curves.txt has no inner point at " + text(vcp) + " V");
}

// measure control-span BAND: prints record_needed of the band's runs
int span_command(const std::vector<std::string>& args) {
    if (args.size() != 1) throw std::runtime_error("usage: measure control-span BAND");
    std::printf("%.4e\n", record_needed(band_runs(band_argument(args[0])).fit));
    return 0;
}

// measure control-pole BAND...: control_b<band>_still.txt and _step.txt with band_curves.txt
int pole_command(const std::vector<std::string>& args) {
    if (args.empty()) throw std::runtime_error("usage: measure control-pole BAND...");
    const ParameterSet curves = read_parameters(part_path("band_curves.txt"), curve_keys());

    ParameterSet set;
    double lowest = std::numeric_limits<double>::infinity();
    for (const auto& word : args) {
        const int band = band_argument(word);
        const std::string b = "_b" + std::to_string(band);
        BandRuns runs;
        double predicted;
        try {
            runs = band_runs(band);
            predicted = band_slope(curves, band, runs.vcp) * runs.step.size;
            print_figure("control_df" + b + "_mhz", runs.fit.df / 1e6);
            print_figure("control_df_curve" + b + "_mhz", predicted / 1e6);
            print_figure("control_peak" + b, runs.fit.peak_ratio);
            print_figure("control_span" + b + "_ns", runs.fit.span * 1e9);
            print_figure("control_residual" + b + "_ns", runs.fit.residual * 1e9);
            print_figure("control_tau_late" + b + "_ns", runs.fit.tau_late * 1e9);
            check_control_fit(runs.fit, predicted);
        } catch (const std::exception& error) {
            throw std::runtime_error("band " + std::to_string(band) + ": " + error.what());
        }

        const ControlFit& fit = runs.fit;
        const double pole = 1 / (2 * pi * fit.tau);
        print_figure("control_tau" + b + "_ns", fit.tau * 1e9);
        print_figure("control_pole" + b + "_mhz", pole / 1e6);
        lowest = std::min(lowest, pole);
        set.comments.push_back("# control path at band " + std::to_string(band) + ", vcp " + text(runs.vcp) + " V, step " +
                               text(runs.step.size * 1e3) + " mV: df " + text(fit.df) + " Hz (band curve " +
                               text(predicted) + "), tau " + text(fit.tau) + " s over " + text(fit.span) + " s");
    }
    print_figure("control_pole_mhz", lowest / 1e6);
    set.entries = {{"control_pole_hz", {lowest}}};
    check_parameters(set, control_keys());
    write_parameters(part_path("control_pole.txt"), set);
    return 0;
}

}  // namespace

GRAIN_COMMAND("control-span", span_command);
GRAIN_COMMAND("control-pole", pole_command);

}  // namespace grain
