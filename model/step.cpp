#include "step.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "filter.hpp"
#include "loop.hpp"

namespace grain {

namespace {
const double pi = 3.14159265358979323846;
const double period = 10e-9;
const double compared_span = 1.5e-6;
}  // namespace

double step_error_pct(const std::vector<double>& transistor, const std::vector<double>& model, size_t compared,
                      double& peak) {
    if (transistor.size() != model.size()) throw std::runtime_error("runs sampled at different times");
    if (transistor.size() < compared + 10 || compared == 0) throw std::runtime_error("too few samples to compare");
    auto settled = [](const std::vector<double>& v) {
        double sum = 0;
        for (size_t i = v.size() - 10; i < v.size(); ++i) sum += v[i];
        return sum / 10;
    };
    double t_end = settled(transistor), m_end = settled(model), worst = 0;
    peak = 0;
    for (size_t i = 0; i < compared; ++i) {
        double dt = transistor[i] - t_end, dm = model[i] - m_end;
        peak = std::max(peak, std::fabs(dt));
        worst = std::max(worst, std::fabs(dm - dt));
    }
    if (!(peak > 1e-6)) throw std::runtime_error("the transistor run's vcp does not move by 1 uV");
    return 100 * worst / peak;
}

// The pump's locked current is a pulse of about Icp for the offset each period; its fundamental,
// 2 Icp offset / T for a short pulse, meets the filter at the reference and frequency-modulates
// the ring: sideband Kvco V1 / (2 fref).
double spur_dbc(const FilterValues& filter, double pump_current, double offset, double kvco, double reference) {
    double w = 2 * pi * reference, re, im;
    LoopFilter(filter).impedance(w, re, im);
    double current = 2 * pump_current * std::fabs(std::sin(pi * reference * offset)) / pi;
    double ripple = current * std::hypot(re, im);
    return 20 * std::log10(kvco * ripple / (2 * reference));
}

StepFigures compare_step(const LoopBlocks& loop, const Table& settle, const SettleFit& fit, double vdd) {
    const auto& t = settle.col("time");
    const auto& ref = settle.col("ref");
    const auto& fb = settle.col("fb");
    const auto& vcp = settle.col("vcp");
    auto ref_edges = crossings(t, ref, vdd / 2, Edge::rise);
    auto fb_edges = crossings(t, fb, vdd / 2, Edge::rise);
    if (ref_edges.empty() || fb_edges.empty()) throw std::runtime_error("settling run without edges");
    double first_ref = ref_edges.front();
    double first_fb = *std::find_if(fb_edges.begin(), fb_edges.end(), [&](double e) { return e > first_ref - period / 2; });

    // MODEL RUN
    Oscillator ring = [fit](int, double v, double) {
        double dv = v - fit.vlock;
        return fit.target + fit.kvco * dv + fit.curvature * dv * dv;
    };
    Reference reference;
    reference.period = period;
    reference.first = first_ref;
    Loop model(loop, ring, 0, reference);
    Controls controls;
    controls.ratio = int(fit.ratio);
    model.set_controls(controls);
    // the run's own starting point, which differs from the oscillator's lock point where the
    // oscillator is the whole core's rather than the fit's
    model.set_state({vcp.front(), settle.has("vc1") ? settle.col("vc1").front() : vcp.front()});
    model.set_ring_phase(fit.ratio - fit.target * first_fb);
    model.set_next_divided_edge_cycles(fit.ratio);
    std::vector<double> offsets;
    model.on_cycle = [&](const Cycle& c) { offsets.push_back(c.offset); };

    StepFigures out{};
    size_t compared = 0;
    for (double s = first_ref + period / 2; s < t.back(); s += period) {
        model.run_until(s);
        out.sample_times.push_back(s);
        out.model_deviation.push_back(model.state().vcp);
        out.transistor_deviation.push_back(interpolate(t, vcp, s));
        if (s < first_ref + compared_span) ++compared;
    }
    out.step_error_pct = step_error_pct(out.transistor_deviation, out.model_deviation, compared, out.peak_deviation_v);
    auto settled = [](std::vector<double>& v) {
        double sum = 0;
        for (size_t i = v.size() - 10; i < v.size(); ++i) sum += v[i];
        for (auto& x : v) x -= sum / 10;
    };
    settled(out.transistor_deviation);
    settled(out.model_deviation);

    if (offsets.size() < 20) throw std::runtime_error("the model made too few cycles");
    double sum = 0;
    for (size_t i = offsets.size() - 10; i < offsets.size(); ++i) sum += offsets[i];
    double locked_offset = sum / 10;
    out.model_offset_ps = 1e12 * locked_offset;
    double icp = (loop.pump.up(fit.vlock) + loop.pump.down(fit.vlock)) / 2;
    out.model_spur_dbc = spur_dbc(loop.filter, icp, locked_offset, fit.kvco, 1 / period);
    return out;
}

}  // namespace grain
