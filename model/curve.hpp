// Monotone cubic through measured points, straight beyond the ends.
#pragma once

#include <cstddef>
#include <vector>

namespace grain {

class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double operator()(double x) const;
    double slope(double x) const;
    // x where the curve reaches y within [x_min, x_max]; false when it does not
    bool solve(double y, double& x) const;

    const std::vector<double>& x() const { return x_; }
    const std::vector<double>& y() const { return y_; }
    bool empty() const { return x_.empty(); }

private:
    std::vector<double> x_, y_, d_;  // points and their slopes
    std::size_t interval(double x) const;
};

}  // namespace grain
