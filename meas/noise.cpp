#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <numeric>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "command.hpp"

namespace grain {

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;  // J/K

std::runtime_error error_in(const std::string& path, const std::string& what) {
    return std::runtime_error(path + ": " + what);
}

double finite_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end || !std::isfinite(value))
        throw std::runtime_error(where + ": not a finite number: '" + text + "'");
    return value;
}

// instance path of a noise device: q.xvco.xq1a.qnpn13g2 -> xvco.xq1a
std::string instance_of(const std::string& device) {
    std::vector<std::string> parts;
    std::stringstream stream(device);
    for (std::string part; std::getline(stream, part, '.');) parts.push_back(part);
    if (parts.size() == 1) return parts[0];
    if (parts.size() == 2) return parts[1];
    std::string path = parts[1];
    for (size_t i = 2; i + 1 < parts.size(); ++i) path += "." + parts[i];
    return path;
}

}  // namespace

// .NOISE SPECTRA

NoiseSpectrum read_noise_raw(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw error_in(path, "cannot read");

    std::string line;
    long variables = -1, points = -1;
    bool noise_plot = false;
    while (std::getline(in, line) && line != "Variables:") {
        if (line.rfind("Plotname:", 0) == 0) noise_plot = line.find("Noise Spectral Density") != std::string::npos;
        if (line.rfind("No. Variables:", 0) == 0) variables = std::lround(finite_number(line.substr(14), path));
        if (line.rfind("No. Points:", 0) == 0) points = std::lround(finite_number(line.substr(11), path));
    }
    if (line != "Variables:") throw error_in(path, "no variable list");
    if (!noise_plot) throw error_in(path, "not a noise spectral density plot");
    if (variables < 3 || points < 1) throw error_in(path, "no variable or point count");

    std::vector<std::string> names;
    for (long k = 0; k < variables; ++k) {
        if (!std::getline(in, line)) throw error_in(path, "variable list ends early");
        std::vector<std::string> fields;
        std::stringstream stream(line);
        for (std::string field; std::getline(stream, field, '\t');) fields.push_back(field);
        if (fields.size() < 3 || !fields[0].empty() || fields[1] != std::to_string(k))
            throw error_in(path, "unreadable variable line '" + line + "'");
        names.push_back(fields[2]);
    }
    if (!std::getline(in, line) || line != "Values:") throw error_in(path, "no values");

    // inoise is left unchecked: referred to a source that barely reaches the output it can be
    // infinite, and nothing here reads it.
    std::vector<std::vector<double>> columns(variables);
    std::string token;
    for (long p = 0; p < points; ++p) {
        if (!(in >> token) || token != std::to_string(p)) throw error_in(path, "point " + std::to_string(p) + " is missing");
        for (long k = 0; k < variables; ++k) {
            if (!(in >> token)) throw error_in(path, "values end early");
            char* end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (end == token.c_str() || *end) throw error_in(path, "unreadable value '" + token + "'");
            if (!std::isfinite(value) && names[k] != "inoise_spectrum") throw error_in(path, names[k] + " is not finite");
            columns[k].push_back(value);
        }
    }
    if (in >> token) throw error_in(path, "text after the last point");

    auto column = [&](const std::string& name) -> const std::vector<double>& {
        auto at = std::find(names.begin(), names.end(), name);
        if (at == names.end()) throw error_in(path, "no " + name);
        return columns[at - names.begin()];
    };

    NoiseSpectrum spectrum;
    spectrum.frequency = column("frequency");
    const auto& onoise = column("onoise_spectrum");
    column("inoise_spectrum");
    for (long p = 0; p < points; ++p) {
        if (!(spectrum.frequency[p] > 0)) throw error_in(path, "frequency is not positive");
        if (!(onoise[p] > 0)) throw error_in(path, "zero output noise at a point");
        if (p && !(spectrum.frequency[p] > spectrum.frequency[p - 1])) throw error_in(path, "frequency does not rise");
        spectrum.output.push_back(onoise[p] * onoise[p]);
    }

    // A device's total is onoise_<device>; its parts add _<source> to that name.
    std::set<std::string> devices;
    for (const auto& name : names)
        if (name.rfind("onoise_", 0) == 0 && name != "onoise_spectrum") devices.insert(name);
    std::vector<double> total(points, 0.0);
    for (long k = 0; k < variables; ++k) {
        const auto& name = names[k];
        if (!devices.count(name)) continue;
        bool part = false;
        for (size_t at = name.find('_', 7); at != std::string::npos && !part; at = name.find('_', at + 1))
            part = devices.count(name.substr(0, at)) > 0;
        if (part) continue;
        auto& sum = spectrum.instances[instance_of(name.substr(7))];
        sum.resize(points, 0.0);
        for (long p = 0; p < points; ++p) {
            double square = columns[k][p] * columns[k][p];
            sum[p] += square;
            total[p] += square;
        }
    }
    for (long p = 0; p < points; ++p)
        if (std::fabs(total[p] / spectrum.output[p] - 1) > 1e-3)
            throw error_in(path, "the devices do not add up to the output noise");
    return spectrum;
}

std::vector<double> instance_sum(const NoiseSpectrum& spectrum,
                                 const std::function<bool(const std::string&)>& select) {
    std::vector<double> sum(spectrum.frequency.size(), 0.0);
    for (const auto& entry : spectrum.instances)
        if (select(entry.first))
            for (size_t p = 0; p < sum.size(); ++p) sum[p] += entry.second[p];
    return sum;
}

WhiteCorner fit_white_corner(const std::vector<double>& frequency, const std::vector<double>& density,
                             double low, double high) {
    if (frequency.size() != density.size()) throw std::runtime_error("spectrum lengths differ");
    // minimise sum (a / S + b / (f S) - 1)^2
    double s11 = 0, s12 = 0, s22 = 0, r1 = 0, r2 = 0;
    int used = 0;
    for (size_t p = 0; p < frequency.size(); ++p) {
        if (frequency[p] < low * (1 - 1e-9) || frequency[p] > high * (1 + 1e-9)) continue;
        if (!(density[p] > 0)) throw std::runtime_error("noise density is not positive");
        double u1 = 1 / density[p], u2 = 1 / (frequency[p] * density[p]);
        s11 += u1 * u1;
        s12 += u1 * u2;
        s22 += u2 * u2;
        r1 += u1;
        r2 += u2;
        ++used;
    }
    if (used < 3) throw std::runtime_error("fewer than three spectrum points in the fit band");
    double det = s11 * s22 - s12 * s12;
    double white = (r1 * s22 - r2 * s12) / det;
    double flicker = (s11 * r2 - s12 * r1) / det;
    if (!(white > 0)) throw std::runtime_error("spectrum has no white floor in the fit band");
    WhiteCorner fit{white, flicker / white, 0};
    if (fit.corner < 0) {
        if (fit.corner < -0.01 * low) throw std::runtime_error("spectrum falls towards low frequency");
        fit.corner = 0;
    }
    for (size_t p = 0; p < frequency.size(); ++p)
        if (frequency[p] >= low * (1 - 1e-9) && frequency[p] <= high * (1 + 1e-9))
            fit.worst_error = std::max(fit.worst_error,
                                       std::fabs(fit.white * (1 + fit.corner / frequency[p]) / density[p] - 1));
    return fit;
}

double band_median(const std::vector<double>& frequency, const std::vector<double>& density,
                   double low, double high) {
    std::vector<double> values;
    for (size_t p = 0; p < frequency.size(); ++p)
        if (frequency[p] >= low * (1 - 1e-9) && frequency[p] <= high * (1 + 1e-9)) values.push_back(density[p]);
    if (values.empty()) throw std::runtime_error("no spectrum points in the band");
    std::sort(values.begin(), values.end());
    size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

// IMPULSE SENSITIVITY

std::vector<Kick> read_kicks(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw error_in(path, "cannot read");
    std::vector<Kick> kicks;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string time, charge, role, extra;
        if (!(fields >> time >> charge >> role) || (fields >> extra) || (role != "check" && role != "phase"))
            throw error_in(path, "line " + std::to_string(number) + " is not 'time charge check|phase'");
        Kick kick{finite_number(time, path), finite_number(charge, path), role == "check"};
        if (!(kick.charge > 0)) throw error_in(path, "a kick charge is not positive");
        if (!kicks.empty() && kick.time <= kicks.back().time) throw error_in(path, "kick times are not ascending");
        kicks.push_back(kick);
    }
    if (kicks.empty()) throw error_in(path, "no kicks");
    return kicks;
}

namespace {

// Crossing times around one kick as t = a + b u + c u^2 + step [u > 0], u the crossing's index
// counted from the last crossing before the kick, so that the oscillator's slow drift (the HBTs'
// self-heating settles over tens of ns) is shared by both sides and only the step is the kick's.
struct StepFit {
    double step;   // s
    double index;  // kick time as a fractional crossing index
};

StepFit step_fit(const std::vector<double>& crossings, double time, double quiet, double before, double after,
                 double end, size_t per_side, const char* what) {
    std::vector<size_t> used;
    size_t last = std::lower_bound(crossings.begin(), crossings.end(), quiet) - crossings.begin();
    for (size_t i = last; i > 0 && used.size() < per_side && crossings[i - 1] >= before; --i) used.push_back(i - 1);
    size_t ahead = used.size();
    if (ahead < 2) throw std::runtime_error(std::string("fewer than two ") + what + " crossings before a kick");
    size_t origin = used.front();
    for (size_t i = std::lower_bound(crossings.begin(), crossings.end(), after) - crossings.begin();
         i < crossings.size() && crossings[i] < end && used.size() < ahead + per_side; ++i)
        used.push_back(i);
    if (used.size() < ahead + 2 || used.size() < 5)
        throw std::runtime_error(std::string("fewer than two ") + what + " crossings after a kick");

    // normal equations of the four coefficients
    double m[4][5] = {};
    for (size_t i : used) {
        double u = static_cast<double>(i) - static_cast<double>(origin);
        double row[4] = {1, u, u * u, u > 0 ? 1.0 : 0.0};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c) m[r][c] += row[r] * row[c];
            m[r][4] += row[r] * (crossings[i] - crossings[origin]);
        }
    }
    for (int k = 0; k < 4; ++k) {
        int pivot = k;
        for (int r = k + 1; r < 4; ++r)
            if (std::fabs(m[r][k]) > std::fabs(m[pivot][k])) pivot = r;
        std::swap(m[k], m[pivot]);
        if (std::fabs(m[k][k]) < 1e-12) throw std::runtime_error("crossing fit around a kick is singular");
        for (int r = 0; r < 4; ++r) {
            if (r == k) continue;
            double factor = m[r][k] / m[k][k];
            for (int c = k; c < 5; ++c) m[r][c] -= factor * m[k][c];
        }
    }
    double a = m[0][4] / m[0][0], b = m[1][4] / m[1][1], c = m[2][4] / m[2][2], step = m[3][4] / m[3][3];
    double u = (time - crossings[origin] - a) / b;
    u = (time - crossings[origin] - a - c * u * u) / b;
    return {step, static_cast<double>(origin) + u};
}

}  // namespace

std::vector<KickResponse> kick_responses(const std::vector<double>& t, const std::vector<double>& reference,
                                         const std::vector<Kick>& kicks, double settle, double spacing_cycles,
                                         double recovery_cycles) {
    auto rises = crossings(t, reference, 0.0, Edge::rise);
    auto falls = crossings(t, reference, 0.0, Edge::fall);
    if (rises.size() < 4 || falls.size() < 4) throw std::runtime_error("the reference does not oscillate");
    if (kicks.empty()) throw std::runtime_error("no kicks");

    std::vector<double> spacing;
    for (size_t i = 1; i < rises.size(); ++i)
        if (rises[i - 1] > settle) spacing.push_back(rises[i] - rises[i - 1]);
    if (spacing.size() < 2) throw std::runtime_error("the reference has too few cycles after the settle time");
    std::nth_element(spacing.begin(), spacing.begin() + spacing.size() / 2, spacing.end());
    double period = spacing[spacing.size() / 2];

    const double guard = 3e-12;  // half a kick and a little
    size_t per_side = static_cast<size_t>(std::max(2.0, spacing_cycles - recovery_cycles));
    std::vector<KickResponse> responses;
    for (size_t k = 0; k < kicks.size(); ++k) {
        double time = kicks[k].time;
        double before = std::max(settle, k ? kicks[k - 1].time + recovery_cycles * period : settle);
        double after = time + recovery_cycles * period;
        double end = k + 1 < kicks.size() ? kicks[k + 1].time - guard : t.back();
        if (!(before < time - guard) || !(after < end))
            throw std::runtime_error("kicks too close together for their fit windows");

        double shift = 0, phase = 0;
        for (const auto* edges : {&rises, &falls}) {
            const char* what = edges == &rises ? "rising" : "falling";
            StepFit fit = step_fit(*edges, time, time - guard, before, after, end, per_side, what);
            if (std::fabs(fit.step) > 0.25 * period)
                throw std::runtime_error("a kick moved the crossings by more than a quarter cycle");
            shift += -2 * pi * fit.step / period / 2;
            if (edges == &rises) phase = fit.index - std::floor(fit.index);
        }
        responses.push_back({phase, shift / kicks[k].charge, kicks[k].charge, kicks[k].check});
    }
    return responses;
}

std::vector<double> periodic_grid(const std::vector<double>& phases, const std::vector<double>& values,
                                  size_t points) {
    if (phases.size() != values.size() || phases.size() < 2) throw std::runtime_error("fewer than two phases to interpolate");
    if (points < 2) throw std::runtime_error("grid too small");
    std::vector<size_t> order(phases.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return phases[a] < phases[b]; });
    for (size_t i : order)
        if (phases[i] < 0 || phases[i] >= 1) throw std::runtime_error("a phase lies outside one cycle");
    size_t n = order.size();
    std::vector<double> grid(points);
    for (size_t i = 0; i < points; ++i) {
        double x = static_cast<double>(i) / points;
        size_t upper = 0;
        while (upper < n && phases[order[upper]] <= x) ++upper;
        size_t a = order[(upper + n - 1) % n], b = order[upper % n];
        double xa = phases[a], xb = phases[b];
        if (upper == 0) xa -= 1;
        if (upper == n) xb += 1;
        double weight = xb > xa ? (x - xa) / (xb - xa) : 0.5;
        grid[i] = values[a] + weight * (values[b] - values[a]);
    }
    return grid;
}

std::vector<double> sensitivity_grid(const std::vector<KickResponse>& responses, size_t points) {
    std::vector<double> phases, values;
    for (const auto& response : responses) {
        phases.push_back(response.phase);
        values.push_back(response.sensitivity);
    }
    return periodic_grid(phases, values, points);
}

double largest_phase_gap(const std::vector<double>& phases) {
    if (phases.size() < 2) throw std::runtime_error("fewer than two kick phases");
    for (double phase : phases)
        if (!(phase >= 0 && phase < 1)) throw std::runtime_error("a kick phase lies outside one cycle");
    std::vector<double> sorted = phases;
    std::sort(sorted.begin(), sorted.end());
    double gap = sorted.front() + 1 - sorted.back();
    for (size_t i = 1; i < sorted.size(); ++i) gap = std::max(gap, sorted[i] - sorted[i - 1]);
    return gap;
}

void check_kick_coverage(const std::vector<double>& phases, int kicks) {
    if (kicks < 2) throw std::runtime_error("too few planned kicks");
    double gap = largest_phase_gap(phases);
    if (gap > 2.0 / kicks)
        throw std::runtime_error("the kick phases leave a gap of " + std::to_string(gap) + " cycle, above 2/" +
                                 std::to_string(kicks));
}

double run_period(const std::vector<double>& t, const std::vector<double>& reference, double from) {
    auto rises = crossings(t, reference, 0.0, Edge::rise);
    rises.erase(rises.begin(), std::lower_bound(rises.begin(), rises.end(), from));
    if (rises.size() < 4) throw std::runtime_error("fewer than four cycles after " + std::to_string(from) + " s");
    return (rises.back() - rises.front()) / (rises.size() - 1);
}

RingNoise ring_noise(const std::vector<double>& sensitivity, const StageNoise& stage, int stages, double f0) {
    size_t n = sensitivity.size();
    if (n < 2 || n % 2) throw std::runtime_error("the sensitivity grid needs an even number of points");
    for (const auto* part : {&stage.white_dm, &stage.white_cm, &stage.flicker_dm, &stage.flicker_cm})
        if (part->size() != n) throw std::runtime_error("stage noise and sensitivity grids differ");
    if (!(f0 > 0) || stages < 1) throw std::runtime_error("bad ring frequency or stage count");

    double white = 0, flicker_dm = 0, flicker_cm = 0;
    for (size_t i = 0; i < n; ++i) {
        double own = sensitivity[i], other = sensitivity[(i + n / 2) % n];
        white += (own - other) * (own - other) * stage.white_dm[i] + (own + other) * (own + other) * stage.white_cm[i];
        flicker_dm += (own - other) * std::sqrt(stage.flicker_dm[i]);
        flicker_cm += (own + other) * std::sqrt(stage.flicker_cm[i]);
    }
    double omega = 2 * pi * f0;
    white = stages * white / n / (omega * omega);
    double flicker = stages * (flicker_dm * flicker_dm + flicker_cm * flicker_cm) / (1.0 * n * n) / (omega * omega);
    if (!(white > 0)) throw std::runtime_error("ring white noise is not positive");
    return {white, flicker / white};
}

// PLAN OF THE KICKED RUN

const std::vector<std::string> freeze_nodes = {"v(ring_p)", "v(ring_n)", "v(xvco.s1p)",
                                               "v(xvco.s1n)", "v(xvco.s2p)", "v(xvco.s2n)"};

KickPlan plan_kicks(const Table& pre_run, const Kick& calibration, double settle, int phases, int spacing,
                    double kick_period) {
    const auto& t = pre_run.col("time");
    const auto& node = pre_run.col("v(xvco.s1p)");
    auto reference = difference(pre_run.col("v(ring_p)"), pre_run.col("v(ring_n)"));
    if (phases < 2 || spacing < 3) throw std::runtime_error("too few kick phases or too short a spacing");

    double quiet = calibration.time - 3e-12;
    auto rises = crossings(t, reference, 0.0, Edge::rise);
    rises.erase(std::remove_if(rises.begin(), rises.end(), [&](double x) { return x < settle || x >= quiet; }),
                rises.end());
    if (rises.size() < 4) throw std::runtime_error("fewer than four cycles between settling and the calibration kick");

    KickPlan plan{};
    plan.period = (rises.back() - rises.front()) / (rises.size() - 1);

    // levels over whole cycles
    const auto& pre = pre_run.col("v(pre_p)");
    double lo = std::numeric_limits<double>::infinity(), hi = -lo;
    plan.pre_low = lo;
    plan.pre_high = hi;
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] < rises.front() || t[i] > rises.back()) continue;
        lo = std::min(lo, node[i]);
        hi = std::max(hi, node[i]);
        plan.pre_low = std::min(plan.pre_low, pre[i]);
        plan.pre_high = std::max(plan.pre_high, pre[i]);
    }
    if (!(plan.pre_high - plan.pre_low > 0.1)) throw std::runtime_error("the prescaler output does not swing in the pre-run");
    plan.node_swing = hi - lo;
    if (!(plan.node_swing > 0.05)) throw std::runtime_error("the kicked node does not swing");

    // The node's step just after the calibration kick, against the same point one cycle earlier.
    double after = calibration.time + 2.5e-12;
    if (after > t.back()) throw std::runtime_error("the pre-run ends before the calibration kick");
    double step = interpolate(t, node, after) - interpolate(t, node, after - plan.period);
    if (!(step > 0)) throw std::runtime_error("the calibration kick did not raise the kicked node");
    plan.node_cap = calibration.charge / step;
    plan.kick_charge = 0.01 * plan.node_cap * plan.node_swing;

    // The linearity pair goes half way from the last zero crossing of the ring before the node's
    // rising mid-level crossing to that crossing, where the node's stage has switched and its
    // charge moves: the sensitivity is near its peak and flat there, so the pair's small phase
    // difference does not enter the comparison.
    auto node_rises = crossings(t, node, 0.5 * (lo + hi), Edge::rise);
    auto first = std::lower_bound(node_rises.begin(), node_rises.end(), rises[1]);
    if (first == node_rises.end() || *first > rises.back()) throw std::runtime_error("the kicked node has no mid-level crossing");
    auto falls = crossings(t, reference, 0.0, Edge::fall);
    double switched = rises.front();
    for (double edge : rises) if (edge < *first) switched = std::max(switched, edge);
    for (double edge : falls) if (edge < *first) switched = std::max(switched, edge);
    plan.pair_phase = std::fmod((0.5 * (switched + *first) - rises.front()) / plan.period, 1.0);

    // One kick a phase, each spacing cycles after the last, then the linearity pair, where the
    // ring has settled furthest. The first kick waits eight cycles more, because the ring's bias
    // still rings after the start and the early crossings bend more than the fit follows.
    // The phases go up through the first half cycle and down through the second, alternately,
    // so that an error in the period moves phase neighbours by at most two spacings' drift.
    if (kick_period > 0) plan.period = kick_period;
    plan.origin = rises.back();
    auto at = [&](int slot, double phase) { return plan.origin + plan.period * (8 + slot * spacing + phase); };
    for (int j = 0; j < phases; ++j) {
        int position = j % 2 ? phases - 1 - j / 2 : j / 2;
        plan.kicks.push_back({at(j, (position + 0.5) / phases), plan.kick_charge, false});
    }
    plan.kicks.push_back({at(phases, plan.pair_phase), plan.kick_charge, true});
    plan.kicks.push_back({at(phases + 1, plan.pair_phase), 2 * plan.kick_charge, true});
    plan.stop = plan.kicks.back().time + (spacing + 1) * plan.period;

    // node levels at eight phases of the first half cycle, each the mean of the last two cycles
    size_t last = rises.size() - 1;
    for (int j = 0; j < 8; ++j) {
        FreezePoint point{j / 16.0, {}};
        for (const auto& name : freeze_nodes) {
            const auto& v = pre_run.col(name);
            double level = 0;
            for (size_t c = last - 2; c < last; ++c)
                level += 0.5 * interpolate(t, v, rises[c] + (rises[c + 1] - rises[c]) * point.phase);
            point.levels.push_back(level);
        }
        plan.freeze.push_back(point);
    }
    plan.step = std::min(1.5e-12, plan.period / 200);
    return plan;
}

// LOOP FILTER

namespace {

struct FilterTrial {
    double c1, c2, error;
};

// For a fixed time constant RC1 the admittance is linear in C1 and C2.
FilterTrial filter_trial(double tau, const std::vector<double>& w, const std::vector<double>& g,
                         const std::vector<double>& b) {
    double a11 = 0, a12 = 0, a22 = 0, r1 = 0, r2 = 0;
    for (size_t i = 0; i < w.size(); ++i) {
        double scale = 1 / std::hypot(g[i], b[i]);
        double d = 1 + w[i] * w[i] * tau * tau;
        double g1 = w[i] * w[i] * tau / d * scale, b1 = w[i] / d * scale, b2 = w[i] * scale;
        a11 += g1 * g1 + b1 * b1;
        a12 += b1 * b2;
        a22 += b2 * b2;
        r1 += g1 * g[i] * scale + b1 * b[i] * scale;
        r2 += b2 * b[i] * scale;
    }
    double det = a11 * a22 - a12 * a12;
    FilterTrial trial{(r1 * a22 - r2 * a12) / det, (a11 * r2 - a12 * r1) / det, 0};
    for (size_t i = 0; i < w.size(); ++i) {
        double d = 1 + w[i] * w[i] * tau * tau;
        double gf = trial.c1 * w[i] * w[i] * tau / d, bf = trial.c2 * w[i] + trial.c1 * w[i] / d;
        trial.error = std::max(trial.error, std::hypot(gf - g[i], bf - b[i]) / std::hypot(g[i], b[i]));
    }
    return trial;
}

}  // namespace

FilterFit fit_filter(const std::vector<double>& frequency, const std::vector<double>& real,
                     const std::vector<double>& imag) {
    if (frequency.size() != real.size() || frequency.size() != imag.size() || frequency.size() < 4)
        throw std::runtime_error("filter sweep too short");
    std::vector<double> w;
    for (double f : frequency) w.push_back(2 * pi * f);

    // coarse scan of the time constant, then golden sections around the best
    double best_tau = 0, best_error = std::numeric_limits<double>::infinity();
    for (double tau = 1e-10; tau < 1e-2; tau *= 1.1) {
        double error = filter_trial(tau, w, real, imag).error;
        if (error < best_error) best_error = error, best_tau = tau;
    }
    double lo = std::log(best_tau / 1.1), hi = std::log(best_tau * 1.1);
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    for (int i = 0; i < 100; ++i) {
        double a = hi - golden * (hi - lo), b = lo + golden * (hi - lo);
        if (filter_trial(std::exp(a), w, real, imag).error < filter_trial(std::exp(b), w, real, imag).error)
            hi = b;
        else
            lo = a;
    }
    double tau = std::exp(0.5 * (lo + hi));
    FilterTrial trial = filter_trial(tau, w, real, imag);
    if (!(trial.c1 > 0) || !(trial.c2 > 0)) throw std::runtime_error("filter fit gives a capacitance that is not positive");
    return {tau / trial.c1, trial.c1, trial.c2, trial.error};
}

// DIVIDER

double stage_jitter(double noise_current, double edge_current, double node_cap, double swing) {
    if (!(noise_current > 0) || !(edge_current > 0) || !(node_cap > 0) || !(swing > 0))
        throw std::runtime_error("stage jitter needs positive noise, current, capacitance and swing");
    double edge = 0.8 * swing * node_cap / edge_current;
    return std::sqrt(noise_current * edge / 2) / edge_current;
}

// OSCILLATOR

double oscillator_noise_dbc(const std::vector<double>& relative_densities, double carrier, double offset) {
    if (relative_densities.empty()) throw std::runtime_error("oscillator noise needs at least one source");
    if (!(carrier > 0) || !(offset > 0) || !std::isfinite(carrier) || !std::isfinite(offset))
        throw std::runtime_error("oscillator noise needs a positive carrier and offset");
    double sum = 0;
    for (double y : relative_densities) {
        if (!(y > 0) || !std::isfinite(y)) throw std::runtime_error("an oscillator noise density is not positive");
        sum += y;
    }
    return 10 * std::log10(sum * carrier * carrier / (2 * offset * offset));
}

// COMMANDS

namespace {

using Settings = std::map<std::string, std::string>;

Settings read_settings(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw error_in(path, "cannot read");
    Settings settings;
    std::string line;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string key, value, extra;
        if (!(fields >> key >> value) || (fields >> extra)) throw error_in(path, "unreadable line '" + line + "'");
        settings[key] = value;
    }
    return settings;
}

const std::string& setting(const Settings& settings, const std::string& key) {
    auto at = settings.find(key);
    if (at == settings.end()) throw std::runtime_error("no " + key + " among the settings");
    return at->second;
}

double setting_number(const Settings& settings, const std::string& key) {
    return finite_number(setting(settings, key), key);
}

Kick calibration_kick(const Settings& settings) {
    return {setting_number(settings, "calibration_time_s"), setting_number(settings, "calibration_charge_c"), false};
}

KickPlan plan_from(const std::string& dir, const Settings& settings, double kick_period = 0) {
    return plan_kicks(read_table(dir + "/noise_pre.txt"), calibration_kick(settings),
                      setting_number(settings, "settle_s"), std::lround(setting_number(settings, "kicks")),
                      std::lround(setting_number(settings, "spacing")), kick_period);
}

// ring period over the kicks of a kick run, from the crossing that the plan times them from
double kick_run_period(const std::string& path, const KickPlan& plan) {
    Table run = read_table(path);
    return run_period(run.col("time"), difference(run.col("v(ring_p)"), run.col("v(ring_n)")), plan.origin - 1e-12);
}

// measure noise-plan [KICK_RUN]: with a kick run, the kicks are placed again with its own period
int noise_plan_command(const std::vector<std::string>& args) {
    std::string dir = run_dir();
    if (args.size() > 1) throw std::runtime_error("noise-plan takes at most one kick run");
    Settings settings = read_settings(dir + "/noise_settings.txt");
    KickPlan plan = plan_from(dir, settings);
    if (!args.empty()) plan = plan_from(dir, settings, kick_run_period(dir + "/" + args[0], plan));
    std::ofstream out(dir + "/noise_kicks.txt");
    for (const auto& kick : plan.kicks) {
        char line[96];
        std::snprintf(line, sizeof line, "%.9e %.6e %s\n", kick.time, kick.charge, kick.check ? "check" : "phase");
        out << line;
    }
    if (!out) throw std::runtime_error("cannot write noise_kicks.txt");
    std::ofstream freeze(dir + "/noise_freeze.txt");
    for (size_t j = 0; j < plan.freeze.size(); ++j) {
        freeze << j << " " << plan.freeze[j].phase;
        for (double level : plan.freeze[j].levels) {
            char value[32];
            std::snprintf(value, sizeof value, " %.6f", level);
            freeze << value;
        }
        freeze << "\n";
    }
    if (!freeze) throw std::runtime_error("cannot write noise_freeze.txt");
    print_figure("period_s", plan.period);
    print_figure("node_cap_f", plan.node_cap);
    print_figure("pre_high_v", plan.pre_high);
    print_figure("pre_low_v", plan.pre_low);
    print_figure("kick_c", plan.kick_charge);
    print_figure("stop_s", plan.stop);
    print_figure("step_s", plan.step);
    return 0;
}

std::vector<KickResponse> kick_run_responses(const std::string& dir, const Settings& settings) {
    Table run = read_table(dir + "/noise_isf.txt");
    return kick_responses(run.col("time"), difference(run.col("v(ring_p)"), run.col("v(ring_n)")),
                          read_kicks(dir + "/noise_kicks.txt"), setting_number(settings, "settle_s"),
                          setting_number(settings, "spacing"), setting_number(settings, "recovery"));
}

std::vector<double> phase_kick_phases(const std::vector<KickResponse>& responses) {
    std::vector<double> phases;
    for (const auto& response : responses)
        if (!response.check) phases.push_back(response.phase);
    return phases;
}

// measure noise-coverage: whether the kick run's phases cover the cycle, as covered = 1 or 0
int noise_coverage_command(const std::vector<std::string>&) {
    std::string dir = run_dir();
    Settings settings = read_settings(dir + "/noise_settings.txt");
    auto phases = phase_kick_phases(kick_run_responses(dir, settings));
    int kicks = std::lround(setting_number(settings, "kicks"));
    double gap = largest_phase_gap(phases);
    print_figure("kick_gap_cycles", gap);
    print_figure("covered", gap <= 2.0 / kicks ? 1 : 0);
    return 0;
}

// INSTANCE GROUPS OF THE FROZEN RING DECK
// Stage devices feed the node noise; the tail, its bias and the replica loop reach the
// frequency through the tail current and the load gates instead, and are counted there.
enum class Group { stage, own_tail, other_tail, common_tail, replica, v2i, fixture };

Group group_of(const std::string& instance) {
    static const std::regex stage("xvco\\.x[qlchg][123][abpn]");
    static const std::regex own("xvco\\.x(k1|t1[a-d]|r1[a-d])");
    static const std::regex other("xvco\\.x(k[23]|t[23][a-d]|r[23][a-d])");
    static const std::regex common("xvco\\.x(md|rd|i[012][np]|t[012][np]|z[012]|rc|mc1|mc2|rc3)");
    static const std::regex replica("xvco\\.x(rt1|rt2|rb|cr|at|ta[0-3]|ra[0-3]|na|nb2|p[1-4]|n[12]|cc|qr|plr|hr|cr1|tr[0-3]|rr[0-3])");
    if (std::regex_match(instance, stage)) return Group::stage;
    if (std::regex_match(instance, own)) return Group::own_tail;
    if (std::regex_match(instance, other)) return Group::other_tail;
    if (std::regex_match(instance, common)) return Group::common_tail;
    if (std::regex_match(instance, replica)) return Group::replica;
    if (instance.rfind("xv2i.", 0) == 0) return Group::v2i;
    if (instance.rfind("xvco.", 0) == 0) throw std::runtime_error("ring instance " + instance + " is in no noise group");
    return Group::fixture;
}

std::vector<double> group_sum(const NoiseSpectrum& spectrum, Group group) {
    return instance_sum(spectrum, [&](const std::string& instance) { return group_of(instance) == group; });
}

const double fit_low = 10e3, fit_high = 10e6;  // Hz, the band of the loop's jitter

// frequency of a ring waveform over the same window in every quasi-static run
struct Quasi {
    double frequency;
    double vgp;
};
Quasi quasi_static(const std::string& path) {
    Table wave = read_table(path);
    const auto& t = wave.col("time");
    auto rises = crossings(t, difference(wave.col("v(ring_p)"), wave.col("v(ring_n)")), 0.0, Edge::rise);
    rises.erase(std::remove_if(rises.begin(), rises.end(), [](double x) { return x < 3e-9; }), rises.end());
    if (rises.size() < 5) throw error_in(path, "fewer than five cycles after 3 ns");
    return {(rises.size() - 1) / (rises.back() - rises.front()),
            average(t, wave.col("v(xvco.vgp)"), rises.front(), rises.back())};
}

double dbc(double y, double f0, double offset) { return 10 * std::log10(y * f0 * f0 / (2 * offset * offset)); }

int noise_command(const std::vector<std::string>&) {
    std::string dir = run_dir();
    Settings settings = read_settings(dir + "/noise_settings.txt");
    double vdd = setting_number(settings, "vdd_v");
    double kelvin = setting_number(settings, "temp_c") + 273.15;

    // RING: IMPULSE SENSITIVITY
    // The ring's frequency is the kick run's own, which can differ from the pre-run's by a few
    // tenths of a percent while the bias settles.
    KickPlan plan = plan_from(dir, settings);
    double f0 = 1 / kick_run_period(dir + "/noise_isf.txt", plan);
    auto responses = kick_run_responses(dir, settings);
    std::vector<KickResponse> pair, phases;
    for (const auto& response : responses) (response.check ? pair : phases).push_back(response);
    if (pair.size() != 2) throw std::runtime_error("the kick run has no linearity pair");
    double linearity = std::fabs(pair[1].sensitivity / pair[0].sensitivity - 1);
    print_figure("noise_kick_pair_phase", plan.pair_phase);
    print_figure("noise_kick_single_phase", pair[0].phase);
    print_figure("noise_kick_double_phase", pair[1].phase);
    print_figure("noise_kick_single_rad_per_c", pair[0].sensitivity);
    print_figure("noise_kick_double_rad_per_c", pair[1].sensitivity);
    print_figure("noise_kick_linearity_pct", 100 * linearity);
    print_figure("noise_kick_gap_cycles", largest_phase_gap(phase_kick_phases(responses)));
    if (linearity > 0.1) throw std::runtime_error("a kick of twice the charge moved the phase by a different sensitivity");
    if (phases.size() < 20) throw std::runtime_error("fewer than 20 kick phases");
    check_kick_coverage(phase_kick_phases(responses), std::lround(setting_number(settings, "kicks")));

    const size_t points = 720;
    auto sensitivity = sensitivity_grid(phases, points);
    double qmax = plan.node_cap * plan.node_swing / 2;
    double mean = 0, square = 0;
    for (double s : sensitivity) mean += s * qmax / points, square += s * s * qmax * qmax / points;

    // RING: NODE NOISE AT THE FROZEN PHASES
    // The senses read i_dm = (i_p - i_n) / 2 and i_cm = (i_p + i_n) / 2. Half a cycle later
    // every node has its partner's level, which leaves both densities as they are.
    std::vector<double> phase_list, white_dm, white_cm, flicker_dm, flicker_cm;
    {
        std::ifstream in(dir + "/noise_freeze.txt");
        if (!in) throw std::runtime_error("cannot read noise_freeze.txt");
        std::string line;
        while (std::getline(in, line)) {
            std::istringstream fields(line);
            std::string index, phase, level;
            if (!(fields >> index >> phase)) throw std::runtime_error("noise_freeze.txt is garbled");
            int levels = 0;
            while (fields >> level) finite_number(level, "noise_freeze.txt"), ++levels;
            if (levels != 6) throw std::runtime_error("noise_freeze.txt needs six levels a line");
            double x = finite_number(phase, "noise_freeze.txt");
            for (const char* mode : {"dm", "cm"}) {
                auto spectrum = read_noise_raw(dir + "/noise_" + mode + "_" + index + ".raw");
                auto density = group_sum(spectrum, Group::stage);
                auto fit = fit_white_corner(spectrum.frequency, density, 1e3, fit_high);
                for (double shift : {0.0, 0.5}) {
                    if (mode[0] == 'd') phase_list.push_back(x + shift);
                    (mode[0] == 'd' ? white_dm : white_cm).push_back(fit.white);
                    (mode[0] == 'd' ? flicker_dm : flicker_cm).push_back(fit.white * fit.corner);
                }
            }
        }
        if (phase_list.size() < 8) throw std::runtime_error("fewer than four frozen phases");
    }
    StageNoise stage{periodic_grid(phase_list, white_dm, points), periodic_grid(phase_list, white_cm, points),
                     periodic_grid(phase_list, flicker_dm, points), periodic_grid(phase_list, flicker_cm, points)};
    RingNoise ring = ring_noise(sensitivity, stage, 3, f0);

    // V-TO-I
    Settings bias = read_settings(dir + "/noise_frozen_op.txt");
    double v2i_current = setting_number(bias, "v2i_a");
    double v2i_slope = (setting_number(bias, "v2i_high_a") - setting_number(bias, "v2i_low_a")) /
                       (2 * setting_number(bias, "vcp_step_v"));
    double tail_current = setting_number(bias, "tail_a");
    if (!(v2i_current > 0) || !(v2i_slope > 0) || !(tail_current > 0))
        throw std::runtime_error("V-to-I or tail current is not positive");
    auto v2i_spectrum = read_noise_raw(dir + "/noise_v2i.raw");
    auto v2i_relative = group_sum(v2i_spectrum, Group::v2i);
    for (double& value : v2i_relative) value /= v2i_current * v2i_current;
    auto v2i_fit = fit_white_corner(v2i_spectrum.frequency, v2i_relative, fit_low, fit_high);

    // TAIL AND REPLICA LOOP
    // Own tail noise of one stage moves a third of the ring's delay; the mirror, band gates and
    // cascode bias move all three tails together.
    Quasi base = quasi_static(dir + "/noise_qs_base.txt");
    Quasi more_current = quasi_static(dir + "/noise_qs_ictl.txt");
    Quasi moved_swing = quasi_static(dir + "/noise_qs_vref.txt");
    double alpha = (more_current.frequency / base.frequency - 1) /
                   (setting_number(settings, "ictl_step_a") / v2i_current);
    if (std::fabs(moved_swing.vgp - base.vgp) < 1e-3) throw std::runtime_error("the swing reference step did not move vgp");
    double beta = (moved_swing.frequency / base.frequency - 1) / (moved_swing.vgp - base.vgp);
    if (!(alpha > 0)) throw std::runtime_error("the ring's frequency does not rise with its tail current");

    auto tail_spectrum = read_noise_raw(dir + "/noise_tail.raw");
    auto common = group_sum(tail_spectrum, Group::common_tail);
    auto own = group_sum(tail_spectrum, Group::own_tail);
    auto gate_spectrum = read_noise_raw(dir + "/noise_vgp.raw");
    auto gate = group_sum(gate_spectrum, Group::replica);
    if (gate_spectrum.frequency != tail_spectrum.frequency) throw std::runtime_error("tail and vgp spectra differ in frequency");
    std::vector<double> tail_relative(common.size());
    for (size_t p = 0; p < common.size(); ++p)
        tail_relative[p] = (common[p] + own[p] / 3) / (tail_current * tail_current) + gate[p] * beta * beta / (alpha * alpha);
    auto tail_fit = fit_white_corner(tail_spectrum.frequency, tail_relative, fit_low, fit_high);
    size_t megahertz = std::min_element(tail_spectrum.frequency.begin(), tail_spectrum.frequency.end(),
                                        [](double a, double b) { return std::fabs(a - 1e6) < std::fabs(b - 1e6); }) -
                       tail_spectrum.frequency.begin();

    // PUMP
    auto pump_spectrum = read_noise_raw(dir + "/noise_pump.raw");
    auto pump_fit = fit_white_corner(pump_spectrum.frequency, pump_spectrum.output, fit_low, fit_high);

    // FILTER RESISTOR
    Table admittance = read_table(dir + "/noise_filter_ac.txt");
    std::vector<double> f_ac, g_ac, b_ac;
    for (size_t i = 0; i < admittance.rows(); ++i) {
        if (admittance.columns[0][i] < 1e3 || admittance.columns[0][i] > 100e6) continue;
        f_ac.push_back(admittance.columns[0][i]);
        g_ac.push_back(admittance.col("admittance_re")[i]);
        b_ac.push_back(admittance.col("admittance_im")[i]);
    }
    FilterFit filter = fit_filter(f_ac, g_ac, b_ac);
    if (filter.worst_error > 0.01) throw std::runtime_error("the filter's admittance is not R, C1 and C2 within 1%");
    auto filter_spectrum = read_noise_raw(dir + "/noise_filter.raw");
    std::vector<double> series(filter_spectrum.frequency.size());
    for (size_t p = 0; p < series.size(); ++p) {
        double w = 2 * pi * filter_spectrum.frequency[p], tau = filter.r * filter.c1;
        double branch = w * w * filter.c1 * filter.c1 / (1 + w * w * tau * tau);  // |Y_series|^2
        series[p] = filter_spectrum.output[p] / branch;
    }
    double filter_v2 = band_median(filter_spectrum.frequency, series, fit_low, fit_high);
    double thermal = 4 * boltzmann * kelvin * filter.r;
    print_figure("noise_filter_r_ohm", filter.r);
    print_figure("noise_filter_vs_4ktr_pct", 100 * (filter_v2 / thermal - 1));
    if (std::fabs(filter_v2 / thermal - 1) > 0.05)
        throw std::runtime_error("the filter resistor's noise is not 4kTR of its fitted R within 5%");

    // DIVIDER
    double divider = 0;
    {
        std::ifstream in(dir + "/noise_divider_op.txt");
        if (!in) throw std::runtime_error("cannot read noise_divider_op.txt");
        std::string name, edge_text, cap_text;
        int stages = 0;
        while (in >> name >> edge_text >> cap_text) {
            double edge_current = std::fabs(finite_number(edge_text, "noise_divider_op.txt"));
            double node_cap = finite_number(cap_text, "noise_divider_op.txt");
            auto spectrum = read_noise_raw(dir + "/noise_div_" + name + ".raw");
            double density = band_median(spectrum.frequency, spectrum.output, 10e6, 1e9);
            double jitter = stage_jitter(density, edge_current, node_cap, vdd);
            print_figure("noise_divider_" + name + "_fs", jitter * 1e15);
            divider += jitter * jitter;
            ++stages;
        }
        if (!in.eof() || stages < 2) throw std::runtime_error("noise_divider_op.txt is garbled or short");
        divider = std::sqrt(divider);
    }

    // SANITY: EACH OSCILLATOR-SIDE SOURCE ALONE AT 1 MHZ
    print_figure("noise_f0_ghz", f0 / 1e9);
    print_figure("noise_alpha", alpha);
    print_figure("noise_beta_per_v", beta);
    // each source's relative frequency noise at 1 MHz
    double ring_y = ring.y_white * (1 + ring.y_corner / 1e6);
    double v2i_y = alpha * alpha * v2i_fit.white * (1 + v2i_fit.corner / 1e6);
    double tail_y = alpha * alpha * tail_fit.white * (1 + tail_fit.corner / 1e6);
    print_figure("noise_ring_dbc_1mhz", dbc(ring_y, f0, 1e6));
    print_figure("noise_v2i_dbc_1mhz", dbc(v2i_y, f0, 1e6));
    print_figure("noise_tail_dbc_1mhz", dbc(tail_y, f0, 1e6));
    double tail_squared = tail_current * tail_current;
    print_figure("noise_tail_bias_dbc_1mhz", dbc(alpha * alpha * common[megahertz] / tail_squared, f0, 1e6));
    print_figure("noise_tail_own_dbc_1mhz", dbc(alpha * alpha * own[megahertz] / 3 / tail_squared, f0, 1e6));
    print_figure("noise_tail_replica_dbc_1mhz", dbc(beta * beta * gate[megahertz], f0, 1e6));
    // All the oscillator's own sources together (ring, V-to-I, tail and replica loop), as phase
    // noise on a 3.2 GHz carrier: the oscillator_noise row.
    print_figure("oscillator_noise_dbc", oscillator_noise_dbc({ring_y, v2i_y, tail_y}, 3.2e9, 1e6));
    print_figure("noise_v2i_fit_error_pct", 100 * v2i_fit.worst_error);
    print_figure("noise_tail_fit_error_pct", 100 * tail_fit.worst_error);
    print_figure("noise_pump_fit_error_pct", 100 * pump_fit.worst_error);

    // NOISE.TXT
    struct Line {
        std::string key;
        double value;
        const char* note;
    };
    std::vector<Line> lines = {
        {"noise_band", setting_number(settings, "band"), nullptr},
        {"noise_vcp_v", setting_number(settings, "vcp_v"), nullptr},
        {"noise_f0_hz", f0, nullptr},
        {"ring_isf_rms", std::sqrt(square), "ring: node s1p kicked in one transient, stage 1 noise at eight frozen phases"},
        {"ring_isf_dc", mean, nullptr},
        {"ring_qmax_c", qmax, nullptr},
        {"ring_y_white_per_hz", ring.y_white, nullptr},
        {"ring_y_corner_hz", ring.y_corner, nullptr},
        {"v2i_current_a", v2i_current, nullptr},
        {"v2i_di_dv_a_per_v", v2i_slope, nullptr},
        {"v2i_irel_white_per_hz", v2i_fit.white, nullptr},
        {"v2i_irel_corner_hz", v2i_fit.corner, nullptr},
        {"tail_irel_white_per_hz", tail_fit.white,
         "tail: input mirror, band gates, cascode bias, a third of one stage's own tail, replica loop through vgp"},
        {"tail_irel_corner_hz", tail_fit.corner, nullptr},
        {"pump_i_white_a2_per_hz", pump_fit.white, "pump: UP and DN both on, vcp held"},
        {"pump_i_corner_hz", pump_fit.corner, nullptr},
        {"filter_r_v2_per_hz", filter_v2, nullptr},
        {"divider_jitter_s", divider, "divider: stages of the fb path at bias points, not a transient noise run"},
    };
    std::string text = "# Estimates from kicked transients and .noise at bias points, not a transient noise run\n";
    text += "corner " + setting(settings, "corner") + "\n";
    for (const auto& line : lines) {
        if (!std::isfinite(line.value)) throw std::runtime_error(line.key + " is not finite");
        if (line.note) text += std::string("# ") + line.note + "\n";
        char entry[128];
        std::snprintf(entry, sizeof entry, "%s %.6g\n", line.key.c_str(), line.value);
        text += entry;
    }
    std::string path = dir + "/noise.txt";
    {
        std::ofstream out(path + ".part");
        out << text;
        if (!out) throw std::runtime_error("cannot write " + path);
    }
    if (std::rename((path + ".part").c_str(), path.c_str())) throw std::runtime_error("cannot write " + path);
    return 0;
}

}  // namespace

GRAIN_COMMAND("noise-plan", noise_plan_command);
GRAIN_COMMAND("noise-coverage", noise_coverage_command);
GRAIN_COMMAND("noise", noise_command);

}  // namespace grain
