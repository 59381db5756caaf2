#include <cmath>

#include "../../meas/lock_preset.hpp"
#include "check.hpp"

using namespace grain;

TEST(nearest_band_by_ratio) {
    CHECK(nearest_band({{3, 2.8e9}, {4, 3.15e9}, {5, 3.6e9}}, 3.2e9) == 4);
    CHECK(nearest_band({{5, 3.6e9}, {4, 2.7e9}}, 3.2e9) == 5);  // 12.5% above beats 15.6% below
    CHECK(nearest_band({{4, 2.7e9}, {5, 3.6e9}}, 3.2e9) == 5);
    CHECK_THROWS(nearest_band({}, 3.2e9));
    CHECK_THROWS(nearest_band({{0, 0.0}}, 3.2e9));
}

TEST(preset_solves_the_parabola) {
    // f = 3e9 + 1.2e9 (v - 0.5) + 0.3e9 (v - 0.5)^2, sampled out of order
    auto f = [](double v) { return 3e9 + 1.2e9 * (v - 0.5) + 0.3e9 * (v - 0.5) * (v - 0.5); };
    std::vector<CurvePoint> curve;
    for (double v : {0.9, 0.3, 0.6, 0.5, 0.4, 0.8, 0.7}) curve.push_back({v, f(v)});
    Preset p = preset_on_curve(curve, 3.2e9);
    double v = 0.5 + (-1.2 + std::sqrt(1.44 + 4 * 0.3 * 0.2)) / 0.6;
    CHECK_NEAR(p.vcp, v, 1e-9);
    CHECK_NEAR(p.kvco, 1.2e9 + 0.6e9 * (v - 0.5), 1e3);
    CHECK_NEAR(p.curvature, 0.3e9, 1e3);
}

TEST(preset_at_either_end_of_the_band) {
    std::vector<CurvePoint> curve{{0.3, 3.0e9}, {0.4, 3.1e9}, {0.5, 3.2e9}, {0.6, 3.3e9}};
    CHECK_NEAR(preset_on_curve(curve, 3.02e9).vcp, 0.32, 1e-9);
    CHECK_NEAR(preset_on_curve(curve, 3.29e9).vcp, 0.59, 1e-9);
}

TEST(preset_refuses_a_band_that_misses) {
    CHECK_THROWS(preset_on_curve({{0.3, 2.0e9}, {0.6, 2.2e9}, {0.9, 2.5e9}}, 3.2e9));
    CHECK_THROWS(preset_on_curve({{0.3, 3.5e9}, {0.6, 3.3e9}, {0.9, 3.0e9}}, 3.2e9));  // falling curve
    CHECK_THROWS(preset_on_curve({{0.3, 3.0e9}, {0.9, 3.5e9}}, 3.2e9));
}

TEST(first_edge_after_a_time) {
    CHECK_NEAR(first_edge("tests/cases/lock_first_edge.dat", "fb", 3e-9, 0.6), 5.5e-9, 1e-15);
    CHECK_THROWS(first_edge("tests/cases/lock_first_edge.dat", "fb", 9e-9, 0.6));
    CHECK_THROWS(first_edge("tests/cases/no_such_file.dat", "fb", 0, 0.6));
}

TEST(window_frequency_counts_only_inside) {
    Table table;
    table.names = {"time", "ring"};
    table.columns.resize(2);
    for (double t = 0; t < 10e-9; t += 2e-12) {
        double f = t < 5e-9 ? 3.0e9 : 3.3e9;  // the frequency steps at 5 ns
        double phase = t < 5e-9 ? f * t : 3.0e9 * 5e-9 + f * (t - 5e-9);
        table.columns[0].push_back(t);
        table.columns[1].push_back(std::sin(2 * M_PI * phase + 0.1));
    }
    CHECK_NEAR(window_frequency(table, "ring", 0.5e-9, 4.9e-9), 3.0e9, 3e6);
    CHECK_NEAR(window_frequency(table, "ring", 5.1e-9, 9.9e-9), 3.3e9, 3e6);
    CHECK_THROWS(window_frequency(table, "ring", 1e-9, 1.5e-9));
    CHECK_THROWS(window_frequency(table, "other", 0.5e-9, 4.9e-9));
}

TEST(band_search_stops_above_the_target) {
    CHECK(band_search({2.0e9}, 3.2e9) == -1);
    CHECK(band_search({2.0e9, 2.6e9, 3.0e9}, 3.2e9) == -1);
    CHECK(band_search({2.0e9, 2.6e9, 3.0e9, 3.3e9}, 3.2e9) == 3);
    CHECK(band_search({2.0e9, 2.6e9, 2.9e9, 3.7e9}, 3.2e9) == 2);  // 9.4% below beats 15.6% above
    CHECK(band_search({3.5e9}, 3.2e9) == 0);
    CHECK(band_search({1, 2, 3, 4, 5, 6, 7, 3.0e9}, 3.2e9) == 7);   // band 7 below the target
}

TEST(band_search_refuses_bands_out_of_order) {
    CHECK_THROWS(band_search({2.0e9, 2.6e9, 2.5e9}, 3.2e9));
    CHECK_THROWS(band_search({}, 3.2e9));
    CHECK_THROWS(band_search({1, 2, 3, 4, 5, 6, 7, 8, 9}, 3.2e9));
}
