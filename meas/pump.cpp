#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "command.hpp"
#include "wave.hpp"

namespace grain {

namespace {

const double window_lead = 1e-9;  // a cycle opens this long before its edge
const double off_start = 2e-9;    // the off window, after the edge
const double off_end = 9e-9;

double charge(const std::vector<double>& t, const std::vector<double>& i, double from, double to) {
    return average(t, i, from, to) * (to - from);
}

// widths of the gate pulses that start inside [from, to)
std::vector<double> widths(const std::vector<double>& t, const std::vector<double>& gate,
                           double level, double from, double to) {
    auto rises = crossings(t, gate, level, Edge::rise);
    auto falls = crossings(t, gate, level, Edge::fall);
    std::vector<double> found;
    for (double rise : rises) {
        if (rise < from || rise >= to) continue;
        auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
        if (fall == falls.end() || *fall >= to) throw std::runtime_error("gate pulse without its fall");
        found.push_back(*fall - rise);
    }
    return found;
}

}  // namespace

double worst_mismatch_pct(const std::vector<double>& up, const std::vector<double>& dn,
                          const std::vector<double>& net) {
    if (up.empty() || up.size() != dn.size() || up.size() != net.size())
        throw std::runtime_error("sweeps of different lengths");
    double worst = 0;
    for (size_t k = 0; k < up.size(); ++k) {
        double mean = 0.5 * (up[k] + dn[k]);
        // a dead or reversed source is no match at all, so refuse it rather than divide
        if (!(up[k] > 0 && dn[k] > 0)) throw std::runtime_error("pump current not positive in the sweep");
        worst = std::max(worst, std::fabs(net[k]) / mean);
    }
    return 100 * worst;
}

PulseFigures pulse_figures(const std::vector<double>& t, const std::vector<double>& i,
                           const std::vector<double>& up, const std::vector<double>& dn,
                           double level, const PulseTrain& train) {
    if (train.cycles < 2) throw std::runtime_error("too few cycles");
    double net_sum = 0, width_sum = 0, reverse_worst = 0;
    for (int k = 0; k < train.cycles; ++k) {
        double edge = train.first_edge + k * train.period;
        double from = edge - window_lead;
        double to = from + train.period;
        auto up_widths = widths(t, up, level, from, to);
        auto dn_widths = widths(t, dn, level, from, to);
        if (up_widths.size() != 1 || dn_widths.size() != 1) throw std::runtime_error("locked cycle without one UP and one DN pulse");
        if (k == 0) continue;
        net_sum += charge(t, i, from, to);
        width_sum += 0.5 * (up_widths[0] + dn_widths[0]);
        reverse_worst = std::max(reverse_worst, std::fabs(average(t, i, edge + off_start, edge + off_end)));
    }
    int counted = train.cycles - 1;
    return {net_sum / counted, reverse_worst, width_sum / counted};
}

double offset_gain(const std::vector<double>& t, const std::vector<double>& i,
                   const std::vector<double>& up, const std::vector<double>& dn, double level,
                   double first_edge, double period, const std::vector<int>& signs) {
    if (signs.empty()) throw std::runtime_error("no offset cycles");
    double charge_sum = 0, width_sum = 0;
    for (size_t k = 0; k < signs.size(); ++k) {
        if (signs[k] != 1 && signs[k] != -1) throw std::runtime_error("an offset cycle's sign is not +1 or -1");
        double from = first_edge + k * period - window_lead;
        double to = from + period;
        auto up_widths = widths(t, up, level, from, to);
        auto dn_widths = widths(t, dn, level, from, to);
        if (up_widths.size() != 1 || dn_widths.size() != 1) throw std::runtime_error("offset cycle without one UP and one DN pulse");
        charge_sum += signs[k] * charge(t, i, from, to);
        width_sum += signs[k] * (up_widths[0] - dn_widths[0]);
    }
    // The PFD's own mismatch can shift every cycle's width difference by more than the offset,
    // so the lead is judged on the signed sum: at least 1 ps a cycle the planned way.
    if (!(width_sum > 1e-12 * signs.size())) throw std::runtime_error("offset cycles whose earlier pulses are not the ones planned");
    return charge_sum / width_sum;
}

double last_pulse_current(const std::vector<double>& t, const std::vector<double>& i,
                          const std::vector<double>& gate, double level, double settle) {
    auto rises = crossings(t, gate, level, Edge::rise);
    auto falls = crossings(t, gate, level, Edge::fall);
    if (rises.empty()) throw std::runtime_error("no gate pulse");
    double rise = rises.back();
    auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
    if (fall == falls.end()) throw std::runtime_error("last gate pulse has no fall");
    if (*fall - rise <= settle) throw std::runtime_error("gate pulse shorter than the settling time");
    return average(t, i, rise + settle, *fall);
}

double tail_peak_to_peak(const std::vector<double>& t, const std::vector<double>& v, double window) {
    if (t.empty() || t.size() != v.size()) throw std::runtime_error("waveform without samples");
    if (!(window > 0) || t.back() - t.front() < window) throw std::runtime_error("record shorter than the window");
    double from = t.back() - window;
    double low = interpolate(t, v, from), high = low;
    for (size_t k = 0; k < t.size(); ++k) {
        if (t[k] <= from) continue;
        low = std::min(low, v[k]);
        high = std::max(high, v[k]);
    }
    return high - low;
}

double recovery_time(const std::vector<double>& t, const std::vector<double>& i, double first_edge,
                     double period, double t_return, double tolerance) {
    if (t.empty() || t.size() != i.size()) throw std::runtime_error("waveform without samples");
    if (!(period > 0) || !(tolerance > 0)) throw std::runtime_error("recovery needs a period and a tolerance");

    std::vector<double> starts, charges;
    for (double start = first_edge - window_lead; start + period <= t.back(); start += period) {
        if (start < t.front()) continue;
        starts.push_back(start);
        charges.push_back(charge(t, i, start, start + period));
    }

    const size_t settled_cycles = 20, final_cycles = 10;
    if (charges.size() < settled_cycles) throw std::runtime_error("record too short for a settled charge");
    double settled = 0;
    for (size_t k = charges.size() - final_cycles; k < charges.size(); ++k) settled += charges[k];
    settled /= final_cycles;

    // the first cycle after the last one outside the band
    size_t first_inside = 0;
    for (size_t k = 0; k < charges.size(); ++k)
        if (starts[k] + period > t_return && std::fabs(charges[k] - settled) > tolerance) first_inside = k + 1;
    if (first_inside + settled_cycles > charges.size())
        throw std::runtime_error("net charge per cycle does not settle within the record");
    if (first_inside == 0) return 0;
    return std::max(0.0, starts[first_inside] - t_return);
}

// UP alone and DN alone over vcp, on the same points
static std::pair<Table, Table> up_and_down(const std::string& dir) {
    Table up = read_table(dir + "/dc_up.dat");
    Table dn = read_table(dir + "/dc_dn.dat");
    if (up.col("v-sweep") != dn.col("v-sweep")) throw std::runtime_error("DC sweeps cover different vcp points");
    return {std::move(up), std::move(dn)};
}

static const std::string sweep_current = "i(vcp_dc)";

Figures pump_figures(const std::string& dir) {
    Figures figures;
    auto [up, dn] = up_and_down(dir);
    Table both = read_table(dir + "/dc_both.dat");
    if (up.col("v-sweep") != both.col("v-sweep")) throw std::runtime_error("DC sweeps cover different vcp points");

    std::vector<double> i_dn(dn.col(sweep_current).size());
    for (size_t k = 0; k < i_dn.size(); ++k) i_dn[k] = -dn.col(sweep_current)[k];
    const auto& i_up = up.col(sweep_current);
    figures.emplace_back("mismatch_pct", worst_mismatch_pct(i_up, i_dn, both.col(sweep_current)));
    auto [low, high] = std::minmax_element(i_up.begin(), i_up.end());
    figures.emplace_back("icp_min_ua", 1e6 * *low);
    figures.emplace_back("icp_max_ua", 1e6 * *high);
    return figures;
}

Figures pump_charge_figures(const std::string& dir) {
    Figures figures;
    Table pulses = read_table(dir + "/pulses.dat");

    const auto& t = pulses.col("time");
    const auto& up_gate = pulses.col("v(up_300)");
    if (up_gate.empty()) throw std::runtime_error("pulses.dat holds no samples");
    double level = 0.5 * *std::max_element(up_gate.begin(), up_gate.end());
    PulseTrain train{2e-9, 10e-9, 4};
    // cycles 4 to 7: UP ahead, DN ahead, DN ahead, UP ahead
    const double offsets_first_edge = 42e-9;
    const std::vector<int> offset_signs{1, -1, -1, 1};
    double charge_max = 0, reverse_worst = 0;
    double gain_least = std::numeric_limits<double>::infinity(), error_worst = 0;
    for (std::string name : {"300", "600", "900"}) {
        const auto& i = pulses.col("i(vm_" + name + ")");
        const auto& up = pulses.col("v(up_" + name + ")");
        const auto& dn = pulses.col("v(dn_" + name + ")");
        PulseFigures f = pulse_figures(t, i, up, dn, level, train);
        figures.emplace_back("charge_" + name + "_fc", 1e15 * f.net_charge);
        figures.emplace_back("pulse_" + name + "_ps", 1e12 * f.pulse_width);
        charge_max = std::max(charge_max, std::fabs(f.net_charge));
        double gain = offset_gain(t, i, up, dn, level, offsets_first_edge, train.period, offset_signs);
        if (!(gain > 0)) throw std::runtime_error("charge gain near lock not positive at vcp " + name + " mV");
        // In lock the offset's charge cancels the pairs' net charge q: the reference leads
        // fb (UP ahead) by -q / gain, so a positive q leaves fb ahead.
        double error = -f.net_charge / gain;
        figures.emplace_back("gain_" + name + "_ua", 1e6 * gain);
        figures.emplace_back("phase_error_" + name + "_ps", 1e12 * error);
        gain_least = std::min(gain_least, gain);
        error_worst = std::max(error_worst, std::fabs(error));
        reverse_worst = std::max(reverse_worst, f.reverse_current);
    }
    figures.emplace_back("charge_max_fc", 1e15 * charge_max);
    figures.emplace_back("reverse_current_ua", 1e6 * reverse_worst);
    figures.emplace_back("gain_least_ua", 1e6 * gain_least);
    figures.emplace_back("phase_error_max_ps", 1e12 * error_worst);
    return figures;
}

Figures pump_rails_figures(const std::string& dir) {
    Figures figures;
    Table rails = read_table(dir + "/rails.dat");
    const auto& gate = rails.col("v(up_up)");
    if (gate.empty()) throw std::runtime_error("rails.dat holds no samples");
    const double level = 0.5 * *std::max_element(gate.begin(), gate.end());
    const auto& tr = rails.col("time");
    const double settle = 1e-9;
    double up_plus = last_pulse_current(tr, rails.col("i(vm_up_p)"), rails.col("v(up_up)"), level, settle);
    double up_minus = last_pulse_current(tr, rails.col("i(vm_up_n)"), rails.col("v(up_up)"), level, settle);
    double dn_plus = -last_pulse_current(tr, rails.col("i(vm_dn_p)"), rails.col("v(dn_dp)"), level, settle);
    double dn_minus = -last_pulse_current(tr, rails.col("i(vm_dn_n)"), rails.col("v(dn_dp)"), level, settle);
    figures.emplace_back("up_at_rail_ua", 1e6 * std::min(up_plus, up_minus));
    figures.emplace_back("dn_at_rail_ua", 1e6 * std::min(dn_plus, dn_minus));

    return figures;
}

// vcp is back at 0.6 V at 520 ns; pulses every 10 ns from 2 ns
Figures pump_recover_figures(const std::string& dir) {
    Figures figures;
    Table recover = read_table(dir + "/recover.dat");
    const auto& t = recover.col("time");
    const double first_edge = 2e-9, period = 10e-9, t_return = 520e-9, tolerance = 1e-15;
    double low = recovery_time(t, recover.col("i(vm_low)"), first_edge, period, t_return, tolerance);
    double high = recovery_time(t, recover.col("i(vm_high)"), first_edge, period, t_return, tolerance);
    figures.emplace_back("settle_low_ns", 1e9 * low);
    figures.emplace_back("settle_high_ns", 1e9 * high);
    figures.emplace_back("settle_ns", 1e9 * std::max(low, high));
    return figures;
}

Figures pump_loop_figures(const std::string& dir) {
    Figures figures;
    Table closed = read_table(dir + "/closed.dat");
    const double tail = 100e-9;
    const auto& tc = closed.col("time");
    figures.emplace_back("vcp_ripple_mv", 1e3 * tail_peak_to_peak(tc, closed.col("v(vcp_cl)"), tail));
    figures.emplace_back("replica_swing_mv", 1e3 * tail_peak_to_peak(tc, closed.col("v(xpump_cl.r1)"), tail));
    return figures;
}

// each pump deck's command prints that deck's figures, from the run folder or the folder given
static int print_figures_of(Figures (*figures_of)(const std::string&), const std::vector<std::string>& args) {
    for (const auto& [name, value] : figures_of(args.empty() ? run_dir() : args[0])) print_figure(name, value);
    return 0;
}

GRAIN_COMMAND("pump", [](const std::vector<std::string>& args) { return print_figures_of(pump_figures, args); });
GRAIN_COMMAND("pump-charge", [](const std::vector<std::string>& args) { return print_figures_of(pump_charge_figures, args); });
GRAIN_COMMAND("pump-rails", [](const std::vector<std::string>& args) { return print_figures_of(pump_rails_figures, args); });
GRAIN_COMMAND("pump-recover", [](const std::vector<std::string>& args) { return print_figures_of(pump_recover_figures, args); });
GRAIN_COMMAND("pump-loop", [](const std::vector<std::string>& args) { return print_figures_of(pump_loop_figures, args); });

}  // namespace grain
