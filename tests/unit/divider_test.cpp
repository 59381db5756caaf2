#include <cmath>
#include <vector>

#include "../../meas/divider.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;

// fb high for high_cycles[k % size] input cycles in period k
Table uneven_duty(double f, int ratio, int periods, const std::vector<int>& high_cycles) {
    double dt = 1 / f / 40;
    double first = 0.25 / f;
    double stop = first + (periods + 1) * ratio / f;
    Table table;
    table.names = {"time", "v(in_p)", "v(in_n)", "v(fb)", "v(xdiv.pre_p)", "v(xdiv.pre_n)",
                   "v(xdiv.mc_p)", "v(xdiv.mc_n)"};
    table.columns.resize(table.names.size());
    for (double t = 0; t < stop; t += dt) {
        double in = 0.2 * std::sin(2 * pi * f * t + 0.1);
        double since = t - first;
        bool high = false;
        if (since >= 0) {
            int k = static_cast<int>(since * f / ratio);
            double into = since - k * ratio / f;
            high = into < high_cycles[k % high_cycles.size()] / f;
        }
        std::vector<double> row{t, 2.3 + in, 2.3 - in, high ? 1.2 : 0.0, 2.5, 2.2, 1.7, 1.4};
        for (size_t k = 0; k < row.size(); ++k) table.columns[k].push_back(row[k]);
    }
    return table;
}

// differential sine at f with fb rising a quarter cycle after the input edge that
// closes each period; period lengths in input cycles are given in turn
Table counted_signal(double f, const std::vector<int>& lengths) {
    std::vector<double> fb_times{0.25 / f};
    for (int length : lengths) fb_times.push_back(fb_times.back() + length / f);
    double stop = fb_times.back() + 2 / f;
    double dt = 1 / f / 40;

    Table table;
    table.names = {"time", "v(in_p)", "v(in_n)", "v(fb)", "v(xdiv.pre_p)", "v(xdiv.pre_n)",
                   "v(xdiv.mc_p)", "v(xdiv.mc_n)"};
    table.columns.resize(table.names.size());
    for (double t = 0; t < stop; t += dt) {
        double in = 0.2 * std::sin(2 * pi * f * t + 0.1);
        bool high = false;
        for (double edge : fb_times)
            if (t >= edge && t < edge + 0.5 / f) high = true;
        std::vector<double> row{t, 2.3 + in, 2.3 - in, high ? 1.2 : 0.0, 2.5, 2.2, 1.7, 1.4};
        for (size_t k = 0; k < row.size(); ++k) table.columns[k].push_back(row[k]);
    }
    return table;
}

}  // namespace

// COUNTING

TEST(divider_counts_a_known_ratio) {
    auto table = counted_signal(3.1e9, std::vector<int>(8, 31));
    auto result = measure_divider_case(table, "n31", 31, 6, 3e-9);
    CHECK(result.periods == 7);
    CHECK(result.errors == 0);
    CHECK_NEAR(result.input_frequency, 3.1e9, 3.1e6);
}

TEST(divider_flags_every_period_of_a_wrong_ratio) {
    auto table = counted_signal(3.1e9, std::vector<int>(8, 31));
    CHECK(measure_divider_case(table, "n30", 30, 6, 3e-9).errors == 7);
    CHECK(measure_divider_case(table, "n62", 62, 6, 3e-9).errors == 7);
}

TEST(divider_one_too_many_then_one_too_few) {
    auto table = counted_signal(2.5e9, {25, 25, 26, 24, 25, 25, 25, 25});
    auto result = measure_divider_case(table, "n25", 25, 6, 3e-9);
    CHECK(result.periods == 7);
    CHECK(result.errors == 2);
}

TEST(divider_one_too_few_then_one_too_many) {
    auto table = counted_signal(2.5e9, {25, 25, 25, 25, 24, 26, 25, 25});
    CHECK(measure_divider_case(table, "n25", 25, 6, 3e-9).errors == 2);
}

TEST(divider_skips_the_start_up_period) {
    auto table = counted_signal(2.4e9, {20, 24, 24, 24, 24, 24, 24, 24});
    CHECK(measure_divider_case(table, "n24", 24, 6, 3e-9).errors == 0);
    CHECK(measure_divider_case(table, "n24", 24, 6, 0).errors == 1);
}

TEST(divider_counts_from_the_first_edge_after_the_settle) {
    // a first edge hidden in the supply ramp leaves the same periods to check
    auto table = counted_signal(2.4e9, std::vector<int>(8, 24));
    auto& fb = table.columns[3];
    for (size_t k = 0; k < fb.size() && table.columns[0][k] < 1e-9; ++k) fb[k] = 0;
    auto result = measure_divider_case(table, "n24", 24, 6, 3e-9);
    CHECK(result.periods == 7);
    CHECK(result.errors == 0);
}

TEST(divider_counts_from_rising_fb_edges) {
    // falling edges alternate 31 + 7 and 31 - 7 cycles apart; only the rising ones are regular
    auto table = uneven_duty(3.1e9, 31, 8, {4, 11});
    auto result = measure_divider_case(table, "n31", 31, 6, 3e-9);
    CHECK(result.periods == 7);
    CHECK(result.errors == 0);
}

TEST(divider_counts_between_given_edges) {
    std::vector<double> input{1, 2, 3, 4, 5, 6, 7, 8, 9};
    auto counts = cycles_per_period(input, {0.5, 3.5, 8.5}, 0);
    CHECK(counts.size() == 2);
    CHECK(counts[0] == 3);
    CHECK(counts[1] == 5);
    CHECK(cycles_per_period(input, {0.5, 3.5, 8.5}, 1).size() == 1);
}

// FAILURES

TEST(divider_without_fb_edges_fails) {
    auto table = counted_signal(3.2e9, std::vector<int>(8, 32));
    for (auto& value : table.columns[3]) value = 1.2;
    CHECK_THROWS(measure_divider_case(table, "n32", 32, 6, 3e-9));
}

TEST(divider_with_too_few_periods_fails) {
    auto table = counted_signal(3.2e9, {32, 32, 32});
    CHECK_THROWS(measure_divider_case(table, "n32", 32, 6, 3e-9));
}

TEST(divider_missing_or_garbled_file_fails) {
    CHECK_THROWS(read_table("tests/cases/divider_no_such_file.txt"));
    CHECK_THROWS(read_table("tests/cases/divider_garbled.txt"));
}

// MODULUS PATH

TEST(divider_file_with_known_counts_and_delays) {
    auto result = measure_divider_case(read_table("tests/cases/divider_n4.txt"), "n4", 4, 6, 3e-9);
    CHECK(result.periods == 7);
    CHECK(result.errors == 0);
    CHECK_NEAR(result.mod_path_assert, 0.30e-9, 1e-12);
    CHECK_NEAR(result.mod_path_deassert, 0.35e-9, 1e-12);
}

TEST(divider_worst_delay_in_both_orders) {
    std::vector<double> pre{0, 10, 20, 30};
    CHECK_NEAR(worst_delay(pre, {2, 13}, 0), 3, 1e-12);
    CHECK_NEAR(worst_delay(pre, {3, 12}, 0), 3, 1e-12);
    CHECK_NEAR(worst_delay(pre, {3, 12}, 5), 2, 1e-12);
    CHECK(worst_delay(pre, {}, 0) == 0);
}
