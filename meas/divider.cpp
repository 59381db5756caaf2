#include "divider.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

#include "command.hpp"

namespace grain {

std::vector<int> cycles_per_period(const std::vector<double>& input_rises,
                                   const std::vector<double>& fb_rises, size_t skip) {
    std::vector<int> counts;
    for (size_t k = skip; k + 1 < fb_rises.size(); ++k) {
        auto first = std::upper_bound(input_rises.begin(), input_rises.end(), fb_rises[k]);
        auto last = std::upper_bound(input_rises.begin(), input_rises.end(), fb_rises[k + 1]);
        counts.push_back(static_cast<int>(last - first));
    }
    return counts;
}

double worst_delay(const std::vector<double>& pre_edges, const std::vector<double>& mc_edges,
                   double after) {
    double worst = 0;
    for (double edge : mc_edges) {
        if (edge <= after) continue;
        auto next = std::lower_bound(pre_edges.begin(), pre_edges.end(), edge);
        if (next == pre_edges.begin()) continue;
        worst = std::max(worst, edge - *(next - 1));
    }
    return worst;
}

DividerCase measure_divider_case(const Table& table, const std::string& label, int ratio,
                                 size_t min_periods, double settle) {
    const auto& t = table.col("time");
    const auto& fb = table.col("v(fb)");

    // fb threshold halfway between its rails
    auto [low, high] = std::minmax_element(fb.begin(), fb.end());
    if (*high - *low < 0.3) throw std::runtime_error(label + ": fb does not toggle");
    double level = 0.5 * (*low + *high);

    auto input_rises = crossings(t, difference(table.col("v(in_p)"), table.col("v(in_n)")), 0.0, Edge::rise);
    auto fb_rises = crossings(t, fb, level, Edge::rise);

    // SETTLE
    // Periods start at the first fb edge after the settle time. The edge of the first
    // reload, which comes while vdd still rises, may or may not cross the threshold.
    size_t skip = std::upper_bound(fb_rises.begin(), fb_rises.end(), settle) - fb_rises.begin();
    auto counts = cycles_per_period(input_rises, fb_rises, skip);
    if (counts.size() < min_periods)
        throw std::runtime_error(label + ": " + std::to_string(counts.size()) + " fb periods, " +
                                 std::to_string(min_periods) + " needed");

    DividerCase result;
    result.label = label;
    result.ratio = ratio;
    result.periods = static_cast<int>(counts.size());
    for (int count : counts)
        if (count != ratio) ++result.errors;

    // input frequency between the first and last input edges of the checked periods
    auto first = std::upper_bound(input_rises.begin(), input_rises.end(), fb_rises[skip]);
    auto last = std::upper_bound(input_rises.begin(), input_rises.end(), fb_rises[skip + counts.size()]) - 1;
    if (last - first < 2) throw std::runtime_error(label + ": too few input edges");
    result.input_frequency = (last - first) / (*last - *first);

    // MODULUS PATH
    auto pre = difference(table.col("v(xdiv.pre_p)"), table.col("v(xdiv.pre_n)"));
    auto mc = difference(table.col("v(xdiv.mc_p)"), table.col("v(xdiv.mc_n)"));
    auto pre_rises = crossings(t, pre, 0.0, Edge::rise);
    double settled = fb_rises[skip];
    result.mod_path_deassert = worst_delay(pre_rises, crossings(t, mc, 0.0, Edge::fall), settled);
    result.mod_path_assert = worst_delay(pre_rises, crossings(t, mc, 0.0, Edge::rise), settled);
    return result;
}

namespace {

struct CaseFile {
    std::string file;
    std::string label;
    int ratio;
};

std::vector<CaseFile> bench_cases() {
    std::vector<CaseFile> cases;
    for (int n = 24; n <= 32; ++n)
        cases.push_back({"divider_src_n" + std::to_string(n) + ".txt", "n" + std::to_string(n), n});
    for (int n : {24, 31})
        cases.push_back({"divider_ring_n" + std::to_string(n) + ".txt", "ring_n" + std::to_string(n), n});
    return cases;
}

int divider_command(const std::vector<std::string>& args) {
    const size_t min_periods = 6;
    const double settle = 3e-9;  // s, supply ramp and first reload
    std::string dir = args.empty() ? run_dir() : args.front();

    int errors = 0;
    int failed = 0;
    double deassert = 0, assert_ = 0;
    for (const auto& entry : bench_cases()) {
        // A case that cannot be read or ran short counts all its periods as errors.
        try {
            auto result = measure_divider_case(read_table(dir + "/" + entry.file), entry.label,
                                               entry.ratio, min_periods, settle);
            print_figure("count_errors_" + result.label, result.errors);
            print_figure("periods_" + result.label, result.periods);
            print_figure("input_ghz_" + result.label, result.input_frequency / 1e9);
            errors += result.errors;
            deassert = std::max(deassert, result.mod_path_deassert);
            assert_ = std::max(assert_, result.mod_path_assert);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "divider: %s\n", error.what());
            errors += static_cast<int>(min_periods);
            ++failed;
        }
    }

    print_figure("count_errors", errors);
    print_figure("failed_cases", failed);
    if (deassert > 0) print_figure("mod_path_ns", deassert * 1e9);
    if (assert_ > 0) print_figure("mod_path_assert_ns", assert_ * 1e9);
    if (deassert <= 0 || assert_ <= 0) {
        std::fprintf(stderr, "divider: no modulus change was seen after the settle\n");
        return 1;
    }
    return failed ? 1 : 0;
}

}  // namespace

GRAIN_COMMAND("divider", divider_command);

}  // namespace grain
