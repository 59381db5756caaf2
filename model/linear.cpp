#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace grain {

namespace {

const double pi = 3.14159265358979323846;

// first f on a log grid from lo where want(f) turns true, refined by bisection
template <typename Test>
double first_where(Test want, double lo, double hi) {
    const int points = 2000;
    double ratio = std::pow(hi / lo, 1.0 / points), previous = lo;
    if (want(lo)) return lo;
    for (int i = 1; i <= points; ++i) {
        double f = lo * std::pow(ratio, i);
        if (want(f)) {
            double a = previous, b = f;
            for (int k = 0; k < 60; ++k) {
                double m = std::sqrt(a * b);
                if (want(m)) b = m; else a = m;
            }
            return std::sqrt(a * b);
        }
        previous = f;
    }
    throw std::runtime_error("no crossing between " + std::to_string(lo) + " and " + std::to_string(hi) + " Hz");
}

}  // namespace

// G(s) = Kpd Z(s) 2 pi Kvco / (N s) e^(-s delay) / (1 + s / wp)
std::complex<double> LinearLoop::open_loop(double f) const {
    double w = 2 * pi * f, re, im;
    LoopFilter(filter).impedance(w, re, im);
    std::complex<double> z(re, im), s(0, w);
    return kpd * z * (2 * pi * kvco) / (ratio * s) * std::exp(-s * delay) / (1.0 + std::complex<double>(0, f / control_pole));
}

double LinearLoop::crossover_hz() const {
    return first_where([&](double f) { return std::abs(open_loop(f)) < 1; }, 1e3, 1e9);
}

double LinearLoop::phase_margin_deg() const {
    double f = crossover_hz(), w = 2 * pi * f, re, im;
    LoopFilter(filter).impedance(w, re, im);
    // unwrapped: the filter's angle, the integrator's -90 degrees, the delay and the control pole
    double angle = std::atan2(im, re) * 180 / pi - 90 - w * delay * 180 / pi - std::atan(f / control_pole) * 180 / pi;
    return 180 + angle;
}

double LinearLoop::bandwidth_hz() const {
    return first_where([&](double f) {
        auto g = open_loop(f);
        return std::abs(g / (1.0 + g)) < 1 / std::sqrt(2.0);
    }, 1e3, 1e9);
}

double packet_slope(const PumpValues& pump, double locked_offset) {
    const double half = 10e-12;
    return (pump.packet(locked_offset + half) - pump.packet(locked_offset - half)) / (2 * half);
}

double pump_gain(const PumpValues& pump, double& locked_offset) {
    if (!pump.packet.solve(0, locked_offset)) throw std::runtime_error("the packet charge never crosses zero");
    double slope = packet_slope(pump, locked_offset);
    if (!(slope > 0)) throw std::runtime_error("the packet charge falls with the reference's lead");
    return slope / (2 * pi);
}

double output_psd(const LinearLoop& loop, const NoiseInputs& in, double f, const std::string& source) {
    const NoiseSources& n = in.sources;
    auto g = loop.open_loop(f);
    double high_pass = std::norm(1.0 / (1.0 + g));
    double low_pass = std::norm(g / (1.0 + g));
    double alpha2 = in.sensitivity * in.sensitivity;
    // fractional frequency noise to output phase: f_out^2 S_y / f^2
    double to_phase = in.f_out * in.f_out / (f * f);

    if (source == "ring") return to_phase * n.ring_y_white * (1 + n.ring_y_corner / f) * high_pass;
    if (source == "v2i") return to_phase * alpha2 * n.v2i_irel_white * (1 + n.v2i_irel_corner / f) * high_pass;
    if (source == "tail") return to_phase * alpha2 * n.tail_irel_white * (1 + n.tail_irel_corner / f) * high_pass;
    if (source == "pump") {
        double duty = in.pump_on * loop.reference;
        double s_i = n.pump_i_white * (1 + n.pump_i_corner / f) * duty;
        return std::pow(loop.ratio / loop.kpd, 2) * low_pass * s_i;
    }
    if (source == "filter") {
        // R's noise in series with R, seen at vcp with the pump open
        double w = 2 * pi * f;
        std::complex<double> s(0, w);
        const FilterValues& v = loop.filter;
        auto zc1 = 1.0 / (s * v.c1), zc2 = 1.0 / (s * v.c2);
        double h = std::norm(zc2 / (v.r + zc1 + zc2)) / (1 + std::pow(f / loop.control_pole, 2));
        return std::pow(loop.kvco / f, 2) * h * n.filter_r_v2 * high_pass;
    }
    if (source == "divider") {
        double s_theta = std::pow(2 * pi * loop.reference * n.divider_jitter, 2) / (loop.reference / 2);
        return loop.ratio * loop.ratio * low_pass * s_theta;
    }
    throw std::runtime_error("no noise source " + source);
}

std::vector<NoiseShare> integrated_noise(const LinearLoop& loop, const NoiseInputs& in) {
    const double lo = 10e3, hi = 50e6;
    const int points = 4000;
    std::vector<NoiseShare> shares;
    for (const char* source : {"ring", "v2i", "tail", "pump", "filter", "divider"}) {
        // trapezoid on a log grid
        double total = 0, previous_f = lo, previous_s = output_psd(loop, in, lo, source);
        for (int i = 1; i <= points; ++i) {
            double f = lo * std::pow(hi / lo, double(i) / points);
            double s = output_psd(loop, in, f, source);
            total += (s + previous_s) / 2 * (f - previous_f);
            previous_f = f;
            previous_s = s;
        }
        shares.push_back({source, total});
    }
    return shares;
}

double jitter_ps(const std::vector<NoiseShare>& shares, double f_out) {
    double total = 0;
    for (const auto& s : shares) total += s.rad2;
    return 1e12 * std::sqrt(total) / (2 * pi * f_out);
}

}  // namespace grain
