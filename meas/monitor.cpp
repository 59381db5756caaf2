#include "monitor.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "command.hpp"
#include "wave.hpp"

namespace grain {

namespace {

const MonitorCase& find_case(const std::vector<MonitorCase>& cases, double target_ps) {
    const MonitorCase* found = nullptr;
    for (const auto& c : cases) {
        if (std::fabs(c.target_ps - target_ps) > 1e-6) continue;
        if (found) throw std::runtime_error("case " + std::to_string(target_ps) + " ps appears twice");
        found = &c;
    }
    if (!found) throw std::runtime_error("no case for " + std::to_string(target_ps) + " ps");
    return *found;
}

}  // namespace

double monitor_reading_ps(int code) {
    if (code < monitor_code_min || code > monitor_code_max)
        throw std::runtime_error("code " + std::to_string(code) + " lies outside -8..7");
    return (code + 0.5) * monitor_lsb_ps;
}

bool monitor_code_at_end(int code) { return code == monitor_code_min || code == monitor_code_max; }

std::vector<MonitorCase> read_monitor_cases(const std::string& path) {
    Table table = read_table(path);
    const auto& target = table.col("target_ps");
    const auto& code = table.col("code");
    const auto& vint = table.col("vint_max");
    const auto& supply = table.col("supply_a");

    std::vector<MonitorCase> cases;
    for (size_t i = 0; i < table.rows(); ++i) {
        double whole = std::round(code[i]);
        if (std::fabs(code[i] - whole) > 1e-9 || whole < monitor_code_min || whole > monitor_code_max)
            throw std::runtime_error(path + ": code " + std::to_string(code[i]) + " is not one of -8..7");
        if (!(vint[i] > 0 && vint[i] < 2)) throw std::runtime_error(path + ": integrator peak out of range");
        cases.push_back({target[i], static_cast<int>(whole), vint[i], supply[i]});
    }
    return cases;
}

MonitorFigures monitor_figures(const std::vector<MonitorCase>& cases) {
    const MonitorCase& plus = find_case(cases, 20);
    const MonitorCase& minus = find_case(cases, -20);
    const MonitorCase& plus_full = find_case(cases, 40);
    const MonitorCase& minus_full = find_case(cases, -40);

    MonitorFigures figures{};
    figures.error_plus_ps = std::fabs(monitor_reading_ps(plus.code) - 20);
    figures.error_minus_ps = std::fabs(monitor_reading_ps(minus.code) + 20);
    figures.full_scale_ps = std::min(std::fabs(monitor_reading_ps(plus_full.code)),
                                     std::fabs(monitor_reading_ps(minus_full.code)));
    figures.end_codes = monitor_code_at_end(plus.code) + monitor_code_at_end(minus.code);

    double supply_sum = 0;
    for (const auto& c : cases) {
        figures.vint_max_v = std::max(figures.vint_max_v, c.vint_max_v);
        supply_sum += c.supply_a;
    }
    figures.supply_ua = 1e6 * supply_sum / cases.size();
    return figures;
}

int monitor_command(const std::vector<std::string>& args) {
    std::string path = args.empty() ? run_dir() + "/monitor_codes.txt" : args[0];
    MonitorFigures figures = monitor_figures(read_monitor_cases(path));

    print_figure("error_plus_ps", figures.error_plus_ps);
    print_figure("error_minus_ps", figures.error_minus_ps);
    print_figure("full_scale_ps", figures.full_scale_ps);
    print_figure("end_codes", figures.end_codes);
    print_figure("vint_max_v", figures.vint_max_v);
    print_figure("supply_ua", figures.supply_ua);
    return 0;
}

GRAIN_COMMAND("monitor", monitor_command);

}  // namespace grain
