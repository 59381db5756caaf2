#include "curve.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace grain {

// Fritsch-Carlson slopes, so a monotone table stays monotone between its points
Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw std::runtime_error("a curve needs two points or more, x and y alike");
    for (size_t i = 0; i < n; ++i)
        if (!std::isfinite(x_[i]) || !std::isfinite(y_[i])) throw std::runtime_error("curve point not finite");
    for (size_t i = 1; i < n; ++i)
        if (!(x_[i] > x_[i - 1])) throw std::runtime_error("curve x not ascending");

    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    d_.assign(n, 0);
    d_[0] = secant[0];
    d_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        d_[i] = secant[i - 1] * secant[i] <= 0 ? 0 : (secant[i - 1] + secant[i]) / 2;
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            d_[i] = d_[i + 1] = 0;
            continue;
        }
        double a = d_[i] / secant[i], b = d_[i + 1] / secant[i];
        double r = a * a + b * b;
        if (r > 9) {
            double tau = 3 / std::sqrt(r);
            d_[i] = tau * a * secant[i];
            d_[i + 1] = tau * b * secant[i];
        }
    }
}

size_t Curve::interval(double x) const {
    auto it = std::upper_bound(x_.begin(), x_.end(), x);
    size_t i = it == x_.begin() ? 0 : size_t(it - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double Curve::operator()(double x) const {
    if (x_.empty()) throw std::runtime_error("empty curve");
    if (x <= x_.front()) return y_.front() + d_.front() * (x - x_.front());
    if (x >= x_.back()) return y_.back() + d_.back() * (x - x_.back());
    size_t i = interval(x);
    double h = x_[i + 1] - x_[i], s = (x - x_[i]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * y_[i] + h10 * h * d_[i] + h01 * y_[i + 1] + h11 * h * d_[i + 1];
}

double Curve::slope(double x) const {
    if (x_.empty()) throw std::runtime_error("empty curve");
    if (x <= x_.front()) return d_.front();
    if (x >= x_.back()) return d_.back();
    size_t i = interval(x);
    double h = x_[i + 1] - x_[i], s = (x - x_[i]) / h;
    double g00 = 6 * s * s - 6 * s, g10 = 3 * s * s - 4 * s + 1;
    double g01 = -6 * s * s + 6 * s, g11 = 3 * s * s - 2 * s;
    return (g00 * y_[i] + g01 * y_[i + 1]) / h + g10 * d_[i] + g11 * d_[i + 1];
}

bool Curve::solve(double y, double& x) const {
    double lo = x_.front(), hi = x_.back();
    double f_lo = (*this)(lo) - y, f_hi = (*this)(hi) - y;
    if (f_lo == 0) { x = lo; return true; }
    if (f_hi == 0) { x = hi; return true; }
    if ((f_lo > 0) == (f_hi > 0)) return false;
    for (int i = 0; i < 100 && hi - lo > 1e-12 * (1 + std::fabs(hi)); ++i) {
        double mid = (lo + hi) / 2, f_mid = (*this)(mid) - y;
        if ((f_mid > 0) == (f_lo > 0)) { lo = mid; f_lo = f_mid; } else hi = mid;
    }
    x = (lo + hi) / 2;
    return true;
}

}  // namespace grain
