#include <cmath>
#include <cstdio>
#include <fstream>

#include "../../meas/wave.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;

// a sine of 1 GHz sampled every 10 ps
void sine(std::vector<double>& t, std::vector<double>& v, double freq, double offset) {
    for (int i = 0; i <= 2000; ++i) {
        t.push_back(i * 10e-12);
        v.push_back(offset + std::sin(2 * pi * freq * t.back()));
    }
}

}  // namespace

TEST(rising_crossings_of_a_sine) {
    std::vector<double> t, v;
    sine(t, v, 1e9, 0.0);
    auto rises = crossings(t, v, 0.0, Edge::rise);
    CHECK(rises.size() == 19);
    CHECK_NEAR(rises[1] - rises[0], 1e-9, 1e-13);
    CHECK_NEAR(rises[0], 1e-9, 2e-13);
}

TEST(falling_crossings_sit_half_a_period_later) {
    std::vector<double> t, v;
    sine(t, v, 1e9, 0.0);
    auto falls = crossings(t, v, 0.0, Edge::fall);
    CHECK_NEAR(falls[0], 0.5e-9, 2e-13);
}

TEST(crossing_level_is_honoured) {
    std::vector<double> t, v;
    sine(t, v, 1e9, 0.0);
    auto rises = crossings(t, v, 0.5, Edge::rise);
    CHECK_NEAR(std::fmod(rises[0], 1e-9), std::asin(0.5) / (2 * pi) * 1e-9, 2e-13);
}

TEST(average_of_a_ramp) {
    std::vector<double> t{0, 1, 2, 3}, v{0, 1, 2, 3};
    CHECK_NEAR(average(t, v, 0.5, 2.5), 1.5, 1e-12);
    CHECK_NEAR(interpolate(t, v, 1.25), 1.25, 1e-12);
    CHECK_THROWS(average(t, v, 2.5, 0.5));
    CHECK_THROWS(average(t, v, -1, 2));
}

TEST(table_reads_wrdata_and_rejects_garbage) {
    const char* good = "tests/cases/wave_good.dat";
    const char* bad = "tests/cases/wave_garbled.dat";
    Table table = read_table(good);
    CHECK(table.rows() == 3);
    CHECK_NEAR(table.col("v(out)")[2], 0.9, 1e-12);
    CHECK_THROWS(table.col("v(missing)"));
    CHECK_THROWS(read_table(bad));
    CHECK_THROWS(read_table("tests/cases/no_such_file.dat"));
}

TEST(figure_must_be_finite) {
    CHECK_THROWS(print_figure("x", std::nan("")));
}
