#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>
#include <unistd.h>

#include "../../meas/command.hpp"
#include "../../meas/drift.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;
const std::vector<int> grid = {300, 600, 900};

// every band and vcp with the hot ring slower by the same share
std::vector<DriftPoint> uniform(double share) {
    std::vector<DriftPoint> points;
    for (int band = 0; band <= 7; ++band)
        for (int mv : grid) {
            double f = (1.5 + 0.3 * band + 0.5 * mv / 1000.0) * 1e9;
            points.push_back({band, mv, f, f * (1 - share)});
        }
    return points;
}

DriftPoint& at(std::vector<DriftPoint>& points, int band, int mv) {
    for (auto& point : points)
        if (point.band == band && point.vcp_mv == mv) return point;
    throw std::runtime_error("no such point");
}

int run_in(const std::string& dir) {
    const char* before = std::getenv("SIGNOFF_DIR");
    std::string saved = before ? before : "";
    setenv("SIGNOFF_DIR", dir.c_str(), 1);
    auto restore = [&] { before ? setenv("SIGNOFF_DIR", saved.c_str(), 1) : unsetenv("SIGNOFF_DIR"); };
    try {
        int status = commands()["vco-drift"]({});
        restore();
        return status;
    } catch (...) {
        restore();
        throw;
    }
}

void write_wave(const std::string& path, double f) {
    std::ofstream out(path);
    out << "time v(ring_p) v(ring_n)\n";
    for (int k = 0; k <= 3250; ++k) {
        double t = k * 2e-12, s = 0.2 * std::sin(2 * pi * f * t);
        out << t << ' ' << 1.8 + s << ' ' << 1.8 - s << '\n';
    }
}

}  // namespace

TEST(drift_of_a_uniform_slowdown) {
    DriftFigures figures = band_drift(uniform(0.2), grid);
    CHECK_NEAR(figures.max_pct, 20, 1e-9);
    DriftPoint point{4, 600, 3.2e9, 3.2e9 * 1.02};
    CHECK_NEAR(drift_pct(point), 2, 1e-9);
    point.f_hot = 3.2e9 * 0.98;
    CHECK_NEAR(drift_pct(point), -2, 1e-9);
}

TEST(drift_worst_point_in_either_order_and_sign) {
    auto points = uniform(0.01);
    at(points, 3, 900).f_hot = at(points, 3, 900).f_cold * 0.93;
    at(points, 6, 300).f_hot = at(points, 6, 300).f_cold * 1.05;
    DriftFigures forward = band_drift(points, grid);
    CHECK_NEAR(forward.max_pct, 7, 1e-9);
    CHECK(forward.worst_band == 3 && forward.worst_vcp_mv == 900);

    std::vector<DriftPoint> reversed(points.rbegin(), points.rend());
    DriftFigures backward = band_drift(reversed, grid);
    CHECK_NEAR(backward.max_pct, 7, 1e-9);
    CHECK(backward.worst_band == 3 && backward.worst_vcp_mv == 900);

    at(points, 6, 300).f_hot = at(points, 6, 300).f_cold * 1.09;
    DriftFigures rising = band_drift(points, grid);
    CHECK_NEAR(rising.max_pct, 9, 1e-9);
    CHECK(rising.worst_band == 6 && rising.worst_vcp_mv == 300);
}

TEST(drift_needs_every_point_once) {
    auto points = uniform(0.1);
    auto missing = points;
    missing.erase(missing.begin() + 13);
    CHECK_THROWS(band_drift(missing, grid));
    auto twice = points;
    twice.push_back(twice.front());
    CHECK_THROWS(band_drift(twice, grid));
    auto stray = points;
    stray.push_back({8, 600, 3e9, 3e9});
    CHECK_THROWS(band_drift(stray, grid));
    auto zero = points;
    zero[5].f_cold = 0;
    CHECK_THROWS(band_drift(zero, grid));
}

TEST(drift_command_on_run_files) {
    char name[] = "/tmp/drift_test_XXXXXX";
    CHECK(mkdtemp(name));
    const std::string dir = name;
    CHECK_THROWS(run_in(dir));  // no runs

    auto file = [&](const char* side, int band, int mv) {
        return dir + "/" + side + "_b" + std::to_string(band) + "_v" + std::to_string(mv) + ".txt";
    };
    for (int band = 0; band <= 7; ++band)
        for (int mv : grid) {
            double f = (1.5 + 0.3 * band + 0.5 * mv / 1000.0) * 1e9;
            write_wave(file("cold", band, mv), f);
            write_wave(file("hot", band, mv), band == 5 && mv == 600 ? 0.75 * f : 0.8 * f);
        }
    CHECK(run_in(dir) == 0);

    std::remove(file("hot", 7, 900).c_str());
    CHECK_THROWS(run_in(dir));
    {
        std::ofstream out(file("hot", 7, 900));
        out << "time v(ring_p) v(ring_n)\n0 1.8 1.8\n2e-12 1.9 garbled\n";
    }
    CHECK_THROWS(run_in(dir));

    for (int band = 0; band <= 7; ++band)
        for (int mv : grid)
            for (const char* side : {"cold", "hot"}) std::remove(file(side, band, mv).c_str());
    rmdir(dir.c_str());
}

TEST(drift_garbled_case_fails) {
    CHECK_THROWS(run_in("tests/cases/drift_garbled"));
}
