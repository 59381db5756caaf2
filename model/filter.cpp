#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace grain {

namespace {

// (e^(l h) - 1) / l, and h at l = 0
double integral_of_exp(double l, double h) {
    double x = l * h;
    return std::fabs(x) < 1e-12 ? h : std::expm1(x) / l;
}

}  // namespace

// x' = A x + b. For a 2x2 A with distinct eigenvalues l1, l2, any f(A) is
// (l1 f(l2) - l2 f(l1)) / (l1 - l2) I + (f(l1) - f(l2)) / (l1 - l2) A, which gives both e^(A h)
// and the integral of e^(A s) over [0, h] that the constant input needs.
FilterState LoopFilter::advance(const FilterState& x, double i, double h, bool hold, PresetValues preset) const {
    if (h < 0) throw std::runtime_error("filter step is negative");
    if (h == 0) return x;
    double g = 1 / v_.r, gp = hold ? 1 / preset.r : 0;
    double a11 = -(g + gp) / v_.c2, a12 = g / v_.c2;
    double a21 = g / v_.c1, a22 = -g / v_.c1;
    double b1 = (i + gp * preset.v) / v_.c2;

    double half_trace = (a11 + a22) / 2, det = a11 * a22 - a12 * a21;
    double root = std::sqrt(half_trace * half_trace - det);
    double l1 = half_trace + root, l2 = half_trace - root;
    if (!(root > 0)) throw std::runtime_error("filter eigenvalues are not distinct");

    double e1 = std::exp(l1 * h), e2 = std::exp(l2 * h);
    double p0 = (l1 * e2 - l2 * e1) / (l1 - l2), p1 = (e1 - e2) / (l1 - l2);
    double q1i = integral_of_exp(l1, h), q2i = integral_of_exp(l2, h);
    double s0 = (l1 * q2i - l2 * q1i) / (l1 - l2), s1 = (q1i - q2i) / (l1 - l2);

    FilterState y;
    y.vcp = p0 * x.vcp + p1 * (a11 * x.vcp + a12 * x.vz) + s0 * b1 + s1 * a11 * b1;
    y.vz = p0 * x.vz + p1 * (a21 * x.vcp + a22 * x.vz) + s1 * a21 * b1;
    return y;
}

// Z = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2)
void LoopFilter::impedance(double w, double& re, double& im) const {
    double r = v_.r, c1 = v_.c1, c2 = v_.c2;
    // admittance s C2 + s C1 / (1 + s R C1)
    double d = 1 + w * w * r * r * c1 * c1;
    double y_re = w * w * r * c1 * c1 / d;
    double y_im = w * c2 + w * c1 / d;
    double mag = y_re * y_re + y_im * y_im;
    re = y_re / mag;
    im = -y_im / mag;
}

}  // namespace grain
