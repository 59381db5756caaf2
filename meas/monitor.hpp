#pragma once

#include <string>
#include <vector>

namespace grain {

constexpr double monitor_lsb_ps = 10000.0 / 2048;  // Tref / 2048 at 100 MHz
constexpr int monitor_code_min = -8;
constexpr int monitor_code_max = 7;

struct MonitorCase {
    double target_ps;  // UP width minus DN width
    int code;
    double vint_max_v;
    double supply_a;
};

struct MonitorFigures {
    double error_plus_ps;
    double error_minus_ps;
    double full_scale_ps;
    double vint_max_v;
    double supply_ua;
    int end_codes;  // +-20 ps cases whose code sits at either end
};

// (c + 1/2) LSB, because the thresholds fall on whole LSBs
double monitor_reading_ps(int code);

bool monitor_code_at_end(int code);

// the deck's monitor_codes.txt: target_ps, code, vint_max, supply_a
std::vector<MonitorCase> read_monitor_cases(const std::string& path);

MonitorFigures monitor_figures(const std::vector<MonitorCase>& cases);

int monitor_command(const std::vector<std::string>& args);

}  // namespace grain
