#include <vector>

#include "../../meas/monitor.hpp"
#include "check.hpp"

using namespace grain;

namespace {

std::vector<MonitorCase> cases(int plus, int minus, int plus_full, int minus_full) {
    return {{20, plus, 0.34, 85e-6}, {-20, minus, 0.35, 85e-6},
            {40, plus_full, 0.37, 84e-6}, {-40, minus_full, 0.36, 86e-6}};
}

}  // namespace

TEST(monitor_reading_is_code_plus_half_lsb) {
    CHECK_NEAR(monitor_lsb_ps, 4.8828125, 1e-9);
    CHECK_NEAR(monitor_reading_ps(4), 21.97265625, 1e-9);
    CHECK_NEAR(monitor_reading_ps(-5), -21.97265625, 1e-9);
    CHECK_NEAR(monitor_reading_ps(0), 2.44140625, 1e-9);
    CHECK_NEAR(monitor_reading_ps(-1), -2.44140625, 1e-9);
    CHECK_NEAR(monitor_reading_ps(7), 36.62109375, 1e-9);
    CHECK_NEAR(monitor_reading_ps(-8), -36.62109375, 1e-9);
    CHECK_THROWS(monitor_reading_ps(8));
    CHECK_THROWS(monitor_reading_ps(-9));
}

TEST(monitor_errors_at_plus_and_minus_20) {
    MonitorFigures figures = monitor_figures(cases(3, -5, 7, -8));
    CHECK_NEAR(figures.error_plus_ps, 20 - 17.08984375, 1e-9);
    CHECK_NEAR(figures.error_minus_ps, 21.97265625 - 20, 1e-9);
    CHECK(figures.end_codes == 0);
}

TEST(monitor_wrong_sign_reads_as_a_large_error) {
    MonitorFigures figures = monitor_figures(cases(-5, 4, 7, -8));
    CHECK_NEAR(figures.error_plus_ps, 41.97265625, 1e-9);
    CHECK_NEAR(figures.error_minus_ps, 41.97265625, 1e-9);
}

TEST(monitor_full_scale_takes_the_smaller_side) {
    CHECK_NEAR(monitor_figures(cases(4, -5, 6, -8)).full_scale_ps, 31.73828125, 1e-9);
    CHECK_NEAR(monitor_figures(cases(4, -5, 7, -7)).full_scale_ps, 31.73828125, 1e-9);
    CHECK_NEAR(monitor_figures(cases(4, -5, 7, -8)).full_scale_ps, 36.62109375, 1e-9);
}

TEST(monitor_end_codes_are_flagged) {
    CHECK(monitor_figures(cases(7, -5, 7, -8)).end_codes == 1);
    CHECK(monitor_figures(cases(4, -8, 7, -8)).end_codes == 1);
    CHECK(monitor_figures(cases(7, -8, 7, -8)).end_codes == 2);
    CHECK(monitor_code_at_end(7) && monitor_code_at_end(-8));
    CHECK(!monitor_code_at_end(6) && !monitor_code_at_end(-7) && !monitor_code_at_end(0));
}

TEST(monitor_peak_and_supply_over_all_cases) {
    MonitorFigures figures = monitor_figures(cases(4, -5, 7, -8));
    CHECK_NEAR(figures.vint_max_v, 0.37, 1e-12);
    CHECK_NEAR(figures.supply_ua, 85.0, 1e-9);
}

TEST(monitor_file_is_read_by_target) {
    auto read = read_monitor_cases("tests/cases/monitor_codes_good.txt");
    CHECK(read.size() == 4);
    MonitorFigures figures = monitor_figures(read);
    CHECK_NEAR(figures.error_plus_ps, 1.97265625, 1e-9);
    CHECK_NEAR(figures.error_minus_ps, 1.97265625, 1e-9);
    CHECK_NEAR(figures.full_scale_ps, 31.73828125, 1e-9);
    CHECK_NEAR(figures.vint_max_v, 0.37266990823, 1e-9);
}

TEST(monitor_bad_files_fail) {
    CHECK_THROWS(read_monitor_cases("tests/cases/monitor_codes_garbled.txt"));
    CHECK_THROWS(read_monitor_cases("tests/cases/no_such_monitor_file.txt"));
    CHECK_THROWS(read_monitor_cases("tests/cases/monitor_codes_fraction.txt"));
    CHECK_THROWS(monitor_figures(read_monitor_cases("tests/cases/monitor_codes_missing_case.txt")));
    CHECK_THROWS(monitor_command({"tests/cases/monitor_codes_garbled.txt"}));
}

TEST(monitor_duplicate_case_fails) {
    auto twice = cases(4, -5, 7, -8);
    twice.push_back({20, 3, 0.3, 85e-6});
    CHECK_THROWS(monitor_figures(twice));
}
