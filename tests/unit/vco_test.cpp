#include <cmath>
#include <cstdlib>
#include <string>
#include <vector>

#include "../../meas/command.hpp"
#include "../../meas/vco.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;

// 1 GHz for the first 2 ns, then freq; 1 ps steps
void chirp(std::vector<double>& t, std::vector<double>& v, double freq, bool square) {
    double phase = 0;
    for (int i = 0; i <= 8000; ++i) {
        double time = i * 1e-12;
        t.push_back(time);
        double s = std::sin(phase);
        v.push_back(square ? 0.3 * std::tanh(20 * s) : 0.25 * s);
        phase += 2 * pi * (time < 2e-9 ? 1e9 : freq) * 1e-12;
    }
}

// a band tuning linearly from lo to hi GHz over vcp 0.3 to 0.9 V
void add_band(std::vector<BandPoint>& table, int band, double lo, double hi) {
    for (int i = 0; i <= 6; ++i) table.push_back({band, 0.3 + 0.1 * i, (lo + (hi - lo) * i / 6.0) * 1e9});
}

// runs the bench's post program on a folder, then puts SIGNOFF_DIR back
int run_vco_in(const char* dir) {
    const char* before = std::getenv("SIGNOFF_DIR");
    std::string saved = before ? before : "";
    setenv("SIGNOFF_DIR", dir, 1);
    auto restore = [&] { before ? setenv("SIGNOFF_DIR", saved.c_str(), 1) : unsetenv("SIGNOFF_DIR"); };
    try {
        int status = commands()["vco"]({});
        restore();
        return status;
    } catch (...) {
        restore();
        throw;
    }
}

}  // namespace

// FREQUENCY

TEST(vco_frequency_of_a_sine_after_settling) {
    std::vector<double> t, v;
    chirp(t, v, 3.2e9, false);
    CHECK_NEAR(oscillation_frequency(t, v, 2.2e-9), 3.2e9, 3.2e6);
}

TEST(vco_frequency_of_a_square) {
    std::vector<double> t, v;
    chirp(t, v, 1.7e9, true);
    CHECK_NEAR(oscillation_frequency(t, v, 2.2e-9), 1.7e9, 1.7e6);
}

TEST(vco_frequency_holds_for_either_polarity) {
    std::vector<double> t, v;
    chirp(t, v, 2.7e9, true);
    for (auto& value : v) value = -value;
    CHECK_NEAR(oscillation_frequency(t, v, 2.2e-9), 2.7e9, 2.7e6);
}

TEST(vco_frequency_ignores_the_start) {
    std::vector<double> t, v;
    chirp(t, v, 4.5e9, false);
    CHECK(oscillation_frequency(t, v, 0.0) < 4.0e9);
    CHECK_NEAR(oscillation_frequency(t, v, 2.5e-9), 4.5e9, 4.5e6);
}

TEST(vco_frequency_needs_three_crossings) {
    std::vector<double> t, v;
    chirp(t, v, 3.2e9, false);
    CHECK_THROWS(oscillation_frequency(t, v, 7.5e-9));
    std::vector<double> flat(t.size(), 0.1);
    CHECK_THROWS(oscillation_frequency(t, flat, 0.0));
}

// BAND FIGURES

TEST(vco_band_figures_of_a_known_table) {
    std::vector<BandPoint> table;
    add_band(table, 0, 1.0, 1.2);
    add_band(table, 1, 1.15, 1.40);
    add_band(table, 2, 1.30, 1.75);
    BandFigures figures = band_figures(table);
    CHECK_NEAR(figures.f_min, 1.0e9, 1e3);
    CHECK_NEAR(figures.f_max, 1.75e9, 1e3);
    CHECK_NEAR(figures.overlap_min_pct, 25.0, 1e-6);  // bands 0 and 1; 1 and 2 give 40
    CHECK_NEAR(figures.kvco_min, 0.2e9 / 0.6, 1e3);
}

TEST(vco_worst_overlap_found_in_either_position_and_order) {
    std::vector<BandPoint> table;
    add_band(table, 0, 1.0, 1.2);
    add_band(table, 1, 1.10, 1.40);
    add_band(table, 2, 1.36, 1.75);
    double forward = band_figures(table).overlap_min_pct;
    CHECK_NEAR(forward, 100.0 * 0.04 / 0.30, 1e-6);  // bands 1 and 2, not 0 and 1 (50)

    std::vector<BandPoint> reversed(table.rbegin(), table.rend());
    CHECK_NEAR(band_figures(reversed).overlap_min_pct, forward, 1e-9);
    CHECK_NEAR(band_figures(reversed).f_min, 1.0e9, 1e3);
    CHECK_NEAR(band_figures(reversed).f_max, 1.75e9, 1e3);
}

TEST(vco_gap_between_bands_is_negative_overlap) {
    std::vector<BandPoint> table;
    add_band(table, 0, 1.0, 1.2);
    add_band(table, 1, 1.3, 1.5);
    CHECK_NEAR(band_figures(table).overlap_min_pct, -50.0, 1e-6);
}

TEST(vco_negative_slope_is_reported) {
    std::vector<BandPoint> table;
    add_band(table, 0, 1.0, 1.2);
    add_band(table, 1, 1.1, 1.4);
    table.push_back({1, 1.0, 1.3e9});  // falls by 0.1 GHz over 0.1 V
    CHECK_NEAR(band_figures(table).kvco_min, -1.0e9, 1e3);
}

TEST(vco_band_table_needs_two_bands_of_two_points) {
    std::vector<BandPoint> one;
    add_band(one, 0, 1.0, 1.2);
    CHECK_THROWS(band_figures(one));
    one.push_back({1, 0.6, 1.3e9});
    CHECK_THROWS(band_figures(one));
}

// BENCH FILES

TEST(vco_missing_file_fails) {
    CHECK_THROWS(run_vco_in("tests/cases/vco_missing"));
}

TEST(vco_garbled_file_fails) {
    CHECK_THROWS(run_vco_in("tests/cases/vco_garbled"));
}
