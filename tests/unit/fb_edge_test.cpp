#include <cmath>
#include <vector>

#include "../../meas/fb_edge.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;
const double dt = 1e-12;

// level of a clock with linear edges: rising over 'rise' from each start, falling over
// 'fall' from start + high
double trapezoid(double t, const std::vector<double>& starts, double high, double rise, double fall) {
    double v = 0;
    for (double start : starts) {
        double x = t - start;
        if (x < 0 || x > high + fall) continue;
        if (x < rise) v = x / rise;
        else if (x < high) v = 1;
        else v = 1 - (x - high) / fall;
    }
    return 1.2 * v;
}

struct Clocks {
    double fb_rise = 40e-12, fb_fall = 60e-12;
    double ref_rise = 30e-12, ref_fall = 30e-12;
    double fb_stage = 100e-12, ref_stage = 60e-12;  // input stage delays
    std::vector<int> lengths = std::vector<int>(4, 32);  // input cycles in each fb period
};

// the bench's table: a 3.2 GHz differential input, fb rising a quarter cycle after each
// period's last input edge, the reference 1 ns after fb, and each input stage a copy of
// its pin delayed and inverted
Table bench_table(const Clocks& c) {
    const double f = 3.2e9;
    std::vector<double> fb_starts{4e-9};
    for (int length : c.lengths) fb_starts.push_back(fb_starts.back() + length / f);
    std::vector<double> ref_starts;
    for (double start : fb_starts) ref_starts.push_back(start + 1e-9);
    double stop = fb_starts.back() + 3e-9;

    Table table;
    table.names = {"time", "v(in_p)", "v(in_n)", "v(fb)", "v(ref)", "v(xpfd.refb)", "v(xpfd.fbb)"};
    table.columns.resize(table.names.size());
    for (double t = 0; t < stop; t += dt) {
        double in = 0.2 * std::sin(2 * pi * f * (t - fb_starts[0]) + 1.0);
        double fb = trapezoid(t, fb_starts, 1.5e-9, c.fb_rise, c.fb_fall);
        double ref = trapezoid(t, ref_starts, 1.5e-9, c.ref_rise, c.ref_fall);
        double fbb = 1.2 - trapezoid(t - c.fb_stage, fb_starts, 1.5e-9, c.fb_rise, c.fb_fall);
        double refb = 1.2 - trapezoid(t - c.ref_stage, ref_starts, 1.5e-9, c.ref_rise, c.ref_fall);
        std::vector<double> row{t, 2.3 + in, 2.3 - in, fb, ref, refb, fbb};
        for (size_t k = 0; k < row.size(); ++k) table.columns[k].push_back(row[k]);
    }
    return table;
}

}  // namespace

// EDGE TIMES

TEST(fb_edge_known_rise_and_fall) {
    auto figures = measure_fb_edge(bench_table(Clocks{}), 32, 3e-9, 3);
    CHECK_NEAR(figures.fb_rise, 32e-12, 0.5e-12);
    CHECK_NEAR(figures.fb_fall, 48e-12, 0.5e-12);
    CHECK_NEAR(figures.ref_rise, 24e-12, 0.5e-12);
    CHECK_NEAR(figures.ref_fall, 24e-12, 0.5e-12);
}

TEST(fb_edge_rise_and_fall_kept_apart) {
    Clocks c;
    c.fb_rise = 60e-12;
    c.fb_fall = 40e-12;
    auto figures = measure_fb_edge(bench_table(c), 32, 3e-9, 3);
    CHECK_NEAR(figures.fb_rise, 48e-12, 0.5e-12);
    CHECK_NEAR(figures.fb_fall, 32e-12, 0.5e-12);
}

TEST(fb_edge_worst_edge_in_both_orders) {
    std::vector<double> t, v;
    for (double x = 0; x < 4e-9; x += dt) {
        t.push_back(x);
        v.push_back(trapezoid(x, {0.5e-9}, 1e-9, 30e-12, 30e-12) +
                    trapezoid(x, {2.5e-9}, 1e-9, 50e-12, 30e-12));
    }
    auto first_short = transition_times(t, v, 0, 1.2, Edge::rise, 0);
    CHECK(first_short.size() == 2);
    CHECK_NEAR(first_short[0], 24e-12, 0.5e-12);
    CHECK_NEAR(first_short[1], 40e-12, 0.5e-12);

    std::vector<double> w;
    for (double x : t)
        w.push_back(trapezoid(x, {0.5e-9}, 1e-9, 50e-12, 30e-12) +
                    trapezoid(x, {2.5e-9}, 1e-9, 30e-12, 30e-12));
    auto first_long = transition_times(t, w, 0, 1.2, Edge::rise, 0);
    CHECK_NEAR(first_long[0], 40e-12, 0.5e-12);
    CHECK_NEAR(first_long[1], 24e-12, 0.5e-12);
}

TEST(fb_edge_leaves_out_edges_before_the_settle) {
    std::vector<double> t, v;
    for (double x = 0; x < 4e-9; x += dt) {
        t.push_back(x);
        v.push_back(trapezoid(x, {0.5e-9}, 1e-9, 100e-12, 30e-12) +
                    trapezoid(x, {2.5e-9}, 1e-9, 30e-12, 30e-12));
    }
    auto times = transition_times(t, v, 0, 1.2, Edge::rise, 1e-9);
    CHECK(times.size() == 1);
    CHECK_NEAR(times[0], 24e-12, 0.5e-12);
}

// INPUT STAGE OFFSET

TEST(fb_edge_slow_fb_stage_reads_as_feedback_lagging) {
    auto figures = measure_fb_edge(bench_table(Clocks{}), 32, 3e-9, 3);
    CHECK_NEAR(figures.phase_error, -40e-12, 1e-12);
}

TEST(fb_edge_slow_reference_stage_reads_as_reference_lagging) {
    Clocks c;
    c.fb_stage = 60e-12;
    c.ref_stage = 100e-12;
    auto figures = measure_fb_edge(bench_table(c), 32, 3e-9, 3);
    CHECK_NEAR(figures.phase_error, 40e-12, 1e-12);
}

// COUNT

TEST(fb_edge_counts_n_per_period) {
    auto figures = measure_fb_edge(bench_table(Clocks{}), 32, 3e-9, 3);
    CHECK(figures.periods == 4);
    CHECK(figures.count_errors == 0);
}

TEST(fb_edge_flags_one_long_and_one_short_period) {
    Clocks c;
    c.lengths = {32, 33, 31, 32};
    auto figures = measure_fb_edge(bench_table(c), 32, 3e-9, 3);
    CHECK(figures.periods == 4);
    CHECK(figures.count_errors == 2);
    CHECK(measure_fb_edge(bench_table(Clocks{}), 31, 3e-9, 3).count_errors == 4);
}

// FAILURES

TEST(fb_edge_flat_fb_fails) {
    auto table = bench_table(Clocks{});
    for (auto& value : table.columns[3]) value = 1.2;
    CHECK_THROWS(measure_fb_edge(table, 32, 3e-9, 3));
}

TEST(fb_edge_too_few_periods_fails) {
    Clocks c;
    c.lengths = {32, 32};
    CHECK_THROWS(measure_fb_edge(bench_table(c), 32, 3e-9, 3));
}

TEST(fb_edge_missing_column_fails) {
    auto table = bench_table(Clocks{});
    table.names[6] = "v(fbb)";
    CHECK_THROWS(measure_fb_edge(table, 32, 3e-9, 3));
}

TEST(fb_edge_missing_or_garbled_file_fails) {
    CHECK_THROWS(read_table("tests/cases/fb_edge_no_such_file.txt"));
    CHECK_THROWS(read_table("tests/cases/fb_edge_garbled.txt"));
}
