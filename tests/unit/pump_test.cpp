#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "../../meas/pump.hpp"
#include "check.hpp"

using namespace grain;

namespace {

std::map<std::string, double> figures_of(const Figures& figures) {
    std::map<std::string, double> found;
    for (const auto& [name, value] : figures) found[name] = value;
    return found;
}

// gate pulses of 1 V at the given rises, each with its width, on a 1 ps grid
void gate_train(std::vector<double>& t, std::vector<double>& gate, std::vector<double>& current,
                const std::vector<double>& rises, double width, const std::vector<double>& amplitudes) {
    for (int k = 0; k <= 40000; ++k) {
        double x = k * 1e-12;
        double g = 0, i = 0;
        for (size_t p = 0; p < rises.size(); ++p)
            if (x >= rises[p] && x < rises[p] + width) { g = 1; i = amplitudes[p]; }
        t.push_back(x);
        gate.push_back(g);
        current.push_back(i);
    }
}

// Net charge per 10 ns cycle from 2 ns, held flat through each cycle: 50 fC until vcp is back
// at 520 ns, then 8, -4, 2, 1.5 and -1.2 fC above a settled 0.02 fC, then +-0.3 fC in turn.
// The first cycle inside 1 fC starts at 571 ns, 51 ns after the return.
std::vector<double> recovery_charges(int cycles, int settles_after) {
    std::vector<double> q;
    const std::vector<double> tail{8, -4, 2, 1.5, -1.2};
    for (int k = 0; k < cycles; ++k) {
        double extra;
        if (k < 52) extra = 50;
        else if (k - 52 < static_cast<int>(tail.size())) extra = tail[k - 52];
        else extra = (k % 2 ? 0.3 : -0.3);
        if (k >= 52 + settles_after && k < 52 + settles_after + 5) extra = tail[k - 52 - settles_after];
        q.push_back(1e-15 * (0.02 + extra));
    }
    return q;
}

// two samples a cycle, 1 ps inside its ends
void charge_steps(const std::vector<double>& q, std::vector<double>& t, std::vector<double>& i) {
    for (size_t k = 0; k < q.size(); ++k) {
        double start = 1e-9 + k * 10e-9;
        t.push_back(start + 1e-12);
        i.push_back(q[k] / 10e-9);
        t.push_back(start + 10e-9 - 1e-12);
        i.push_back(q[k] / 10e-9);
    }
}

std::string scratch_folder() {
    char name[] = "/tmp/pump_test_XXXXXX";
    if (!mkdtemp(name)) throw std::runtime_error("no scratch folder");
    return name;
}

void write_recover(const std::string& dir, const std::vector<double>& q_low, const std::vector<double>& q_high) {
    std::vector<double> t, low, t2, high;
    charge_steps(q_low, t, low);
    charge_steps(q_high, t2, high);
    std::ofstream out(dir + "/recover.dat");
    out << " time i(vm_low) i(vm_high)\n";
    for (size_t k = 0; k < t.size(); ++k) out << t[k] << " " << low[k] << " " << high[k] << "\n";
}

}  // namespace

// DC MATCH

TEST(mismatch_is_worst_net_over_mean) {
    std::vector<double> up{40.0e-6, 40.2e-6, 40.4e-6};
    std::vector<double> dn{40.1e-6, 40.0e-6, 40.0e-6};
    std::vector<double> net{-0.1e-6, 0.2e-6, 0.4e-6};
    CHECK_NEAR(worst_mismatch_pct(up, dn, net), 0.4 / 40.2 * 100, 1e-6);
}

TEST(mismatch_worst_found_in_either_order_and_either_sign) {
    std::vector<double> up{40.4e-6, 40.2e-6, 40.0e-6};
    std::vector<double> dn{40.0e-6, 40.0e-6, 40.1e-6};
    std::vector<double> net{-0.4e-6, 0.2e-6, -0.1e-6};
    CHECK_NEAR(worst_mismatch_pct(up, dn, net), 0.4 / 40.2 * 100, 1e-6);
    std::vector<double> small_first{0.05e-6, 0.0, -0.3e-6};
    CHECK_NEAR(worst_mismatch_pct(up, dn, small_first), 0.3 / 40.05 * 100, 1e-6);
}

TEST(mismatch_refuses_dead_source_and_ragged_sweeps) {
    std::vector<double> up{40e-6, 0.0};
    std::vector<double> dn{40e-6, 40e-6};
    std::vector<double> net{0.0, -40e-6};
    CHECK_THROWS(worst_mismatch_pct(up, dn, net));
    std::vector<double> short_net{0.0};
    CHECK_THROWS(worst_mismatch_pct(dn, dn, short_net));
}

// RAIL CURRENT

TEST(rail_current_takes_the_last_pulse) {
    std::vector<double> t, gate, current;
    gate_train(t, gate, current, {2e-9, 12e-9, 22e-9}, 3e-9, {30e-6, 30e-6, 12e-6});
    CHECK_NEAR(last_pulse_current(t, current, gate, 0.5, 1e-9), 12e-6, 1e-8);
}

TEST(rail_current_refuses_a_pulse_shorter_than_the_settling) {
    std::vector<double> t, gate, current;
    gate_train(t, gate, current, {2e-9}, 0.5e-9, {12e-6});
    CHECK_THROWS(last_pulse_current(t, current, gate, 0.5, 1e-9));
    std::vector<double> flat(t.size(), 0.0);
    CHECK_THROWS(last_pulse_current(t, current, flat, 0.5, 1e-9));
}

// PULSES

TEST(pulse_train_with_a_lone_or_missing_pulse_is_refused) {
    // three pairs, then UP alone in the fourth cycle
    std::vector<double> t, up, current;
    gate_train(t, up, current, {2e-9, 12e-9, 22e-9, 32e-9}, 150e-12, {0.0, 0.0, 0.0, 40e-6});
    std::vector<double> dn(up);
    for (size_t k = 0; k < t.size(); ++k)
        if (t[k] >= 31e-9) dn[k] = 0;
    CHECK_THROWS(pulse_figures(t, current, up, dn, 0.5, PulseTrain{2e-9, 10e-9, 4}));
    CHECK_THROWS(pulse_figures(t, current, dn, up, 0.5, PulseTrain{2e-9, 10e-9, 4}));
    CHECK_THROWS(pulse_figures(t, current, up, dn, 0.5, PulseTrain{2e-9, 10e-9, 1}));
    std::vector<double> none(t.size(), 0.0);
    CHECK_THROWS(pulse_figures(t, current, none, none, 0.5, PulseTrain{2e-9, 10e-9, 3}));
}

TEST(pair_charge_is_the_mean_of_the_cycles_after_the_first) {
    // four pairs; each carries its own extra charge as a 1 uA, 100 ps step at 500 ps after its
    // edge, and the first, left out, a large one
    std::vector<double> t, gate, current;
    gate_train(t, gate, current, {2e-9, 10e-9, 18e-9, 26e-9}, 150e-12, {0.0, 0.0, 0.0, 0.0});
    for (size_t k = 0; k < t.size(); ++k) {
        if (t[k] >= 2.5e-9 && t[k] < 2.6e-9) current[k] = 5e-6;
        if (t[k] >= 10.5e-9 && t[k] < 10.6e-9) current[k] = -1e-6;
        if (t[k] >= 18.5e-9 && t[k] < 18.6e-9) current[k] = -3e-6;
        if (t[k] >= 26.5e-9 && t[k] < 26.6e-9) current[k] = 1e-6;
    }
    PulseFigures f = pulse_figures(t, current, gate, gate, 0.5, PulseTrain{2e-9, 8e-9, 4});
    CHECK_NEAR(1e15 * f.net_charge, -0.1, 2e-3);
}

TEST(pulse_width_is_the_mean_of_up_and_dn_after_the_first_cycle) {
    // UP 150 ps and DN 130 ps in each pair; the first pair, left out, is 400 ps wide
    std::vector<double> t, up, dn, current, unused;
    gate_train(t, up, current, {2e-9, 12e-9, 22e-9}, 150e-12, {0.0, 0.0, 0.0});
    gate_train(unused, dn, unused, {2e-9, 12e-9, 22e-9}, 130e-12, {0.0, 0.0, 0.0});
    for (size_t k = 0; k < t.size(); ++k)
        if (t[k] >= 2e-9 && t[k] < 2.4e-9) up[k] = dn[k] = 1;
    PulseFigures f = pulse_figures(t, current, up, dn, 0.5, PulseTrain{2e-9, 10e-9, 3});
    CHECK_NEAR(1e12 * f.pulse_width, 140, 1.5);
}

// CHARGE GAIN NEAR LOCK

namespace {

// four offset cycles of 10 ns from 2 ns, UP and DN pulses ending together at 160 ps, the
// earlier one starting `lead` ahead; the current is gain times the lone part of the earlier
// pulse, plus a charge `drift` * k per cycle at 3 ns as a 1 ns step
void offset_cycles(std::vector<double>& t, std::vector<double>& up, std::vector<double>& dn,
                   std::vector<double>& current, const std::vector<int>& signs, double lead,
                   double gain, double drift) {
    for (int n = 0; n <= 42000; ++n) {
        double x = n * 1e-12;
        int k = std::min(3, int((x + 1e-9) / 10e-9));
        double edge = 2e-9 + k * 10e-9;
        double u = 0, d = 0, i = 0;
        double up_start = edge + (signs[k] > 0 ? 0 : lead), dn_start = edge + (signs[k] < 0 ? 0 : lead);
        double end = edge + lead + 150e-12;
        if (x >= up_start && x < end) u = 1;
        if (x >= dn_start && x < end) d = 1;
        if (u != d) i = u ? gain : -gain;
        if (x >= edge + 3e-9 && x < edge + 4e-9) i += drift * k / 1e-9;
        t.push_back(x);
        up.push_back(u);
        dn.push_back(d);
        current.push_back(i);
    }
}

}  // namespace

TEST(offset_gain_is_charge_over_width_difference) {
    std::vector<double> t, up, dn, current;
    offset_cycles(t, up, dn, current, {1, -1, -1, 1}, 10e-12, 40e-6, 0);
    CHECK_NEAR(offset_gain(t, current, up, dn, 0.5, 2e-9, 10e-9, {1, -1, -1, 1}), 40e-6, 0.2e-6);
}

TEST(offset_gain_cancels_a_linear_drift) {
    // 0.3 fC more each cycle, as much as the 10 ps offset itself at 30 uA
    std::vector<double> t, up, dn, current;
    offset_cycles(t, up, dn, current, {1, -1, -1, 1}, 10e-12, 30e-6, 0.3e-15);
    CHECK_NEAR(offset_gain(t, current, up, dn, 0.5, 2e-9, 10e-9, {1, -1, -1, 1}), 30e-6, 0.2e-6);
}

TEST(offset_gain_holds_under_a_width_skew_larger_than_the_offset) {
    // DN 15 ps shorter in every cycle, so each DN-ahead cycle still has the wider UP pulse
    std::vector<double> t, up, dn, current;
    offset_cycles(t, up, dn, current, {1, -1, -1, 1}, 10e-12, 40e-6, 0);
    for (size_t k = 1; k < t.size(); ++k)
        if (dn[k] > 0.5 && dn[k - 1] < 0.5) {
            for (size_t j = k; j < k + 15 && j < t.size(); ++j) dn[j] = 0;
            k += 15;
        }
    for (size_t k = 0; k < t.size(); ++k) current[k] = 40e-6 * (up[k] - dn[k]);
    CHECK_NEAR(offset_gain(t, current, up, dn, 0.5, 2e-9, 10e-9, {1, -1, -1, 1}), 40e-6, 0.2e-6);
}

TEST(offset_gain_refuses_a_swapped_lead_and_a_missing_pulse) {
    std::vector<double> t, up, dn, current;
    offset_cycles(t, up, dn, current, {1, -1, -1, 1}, 10e-12, 40e-6, 0);
    CHECK_THROWS(offset_gain(t, current, up, dn, 0.5, 2e-9, 10e-9, {-1, 1, 1, -1}));
    CHECK_THROWS(offset_gain(t, current, dn, up, 0.5, 2e-9, 10e-9, {1, -1, -1, 1}));
    std::vector<double> none(t.size(), 0.0);
    CHECK_THROWS(offset_gain(t, current, up, none, 0.5, 2e-9, 10e-9, {1, -1, -1, 1}));
    CHECK_THROWS(offset_gain(t, current, up, dn, 0.5, 2e-9, 10e-9, {}));
}

// CLOSED LOOP

TEST(tail_swing_ignores_what_came_before_the_window) {
    std::vector<double> t, v;
    for (int k = 0; k <= 400; ++k) {
        t.push_back(k * 1e-9);
        v.push_back(k < 300 ? 0.6 + 0.05 * std::sin(k * 0.3) : 0.6);
    }
    v[350] = 0.6015;
    v[380] = 0.5995;
    CHECK_NEAR(tail_peak_to_peak(t, v, 100e-9), 2e-3, 1e-12);
}

TEST(tail_swing_same_in_either_order) {
    std::vector<double> t{0, 1e-9, 2e-9, 3e-9, 4e-9};
    std::vector<double> high_first{0.5, 0.7, 0.62, 0.58, 0.6};
    std::vector<double> low_first{0.5, 0.58, 0.62, 0.7, 0.6};
    CHECK_NEAR(tail_peak_to_peak(t, high_first, 3e-9), 0.12, 1e-12);
    CHECK_NEAR(tail_peak_to_peak(t, low_first, 3e-9), 0.12, 1e-12);
}

TEST(tail_swing_refuses_a_short_record) {
    std::vector<double> t{0, 1e-9, 2e-9};
    std::vector<double> v{0.6, 0.61, 0.6};
    CHECK_THROWS(tail_peak_to_peak(t, v, 5e-9));
    std::vector<double> none;
    CHECK_THROWS(tail_peak_to_peak(none, none, 1e-9));
}

// RECOVERY AFTER A RAIL

TEST(recovery_is_the_start_of_the_first_cycle_that_stays_inside) {
    std::vector<double> t, i;
    charge_steps(recovery_charges(139, 0), t, i);
    CHECK_NEAR(recovery_time(t, i, 2e-9, 10e-9, 520e-9, 1e-15), 51e-9, 0.1e-9);
    CHECK_NEAR(recovery_time(t, i, 2e-9, 10e-9, 520e-9, 1.3e-15), 41e-9, 0.1e-9);
    CHECK_NEAR(recovery_time(t, i, 2e-9, 10e-9, 520e-9, 10e-15), 1e-9, 0.1e-9);
}

TEST(recovery_sees_a_late_excursion_of_either_sign) {
    std::vector<double> t, i;
    charge_steps(recovery_charges(139, 20), t, i);
    CHECK_NEAR(recovery_time(t, i, 2e-9, 10e-9, 520e-9, 1e-15), 251e-9, 0.1e-9);
    for (double& x : i) x = -x;
    CHECK_NEAR(recovery_time(t, i, 2e-9, 10e-9, 520e-9, 1e-15), 251e-9, 0.1e-9);
}

TEST(recovery_refuses_a_record_that_does_not_settle) {
    std::vector<double> t, i;
    charge_steps(recovery_charges(139, 75), t, i);
    CHECK_THROWS(recovery_time(t, i, 2e-9, 10e-9, 520e-9, 1e-15));
    std::vector<double> short_t, short_i;
    charge_steps(recovery_charges(60, 0), short_t, short_i);
    CHECK_THROWS(recovery_time(short_t, short_i, 2e-9, 10e-9, 520e-9, 1e-15));
    std::vector<double> none;
    CHECK_THROWS(recovery_time(none, none, 2e-9, 10e-9, 520e-9, 1e-15));
}

TEST(recover_bench_takes_the_slower_rail_in_either_order) {
    std::string dir = scratch_folder();
    write_recover(dir, recovery_charges(139, 20), recovery_charges(139, 0));
    auto low_slower = figures_of(pump_recover_figures(dir));
    CHECK_NEAR(low_slower.at("settle_low_ns"), 251, 0.1);
    CHECK_NEAR(low_slower.at("settle_high_ns"), 51, 0.1);
    CHECK_NEAR(low_slower.at("settle_ns"), 251, 0.1);
    write_recover(dir, recovery_charges(139, 0), recovery_charges(139, 20));
    auto high_slower = figures_of(pump_recover_figures(dir));
    CHECK_NEAR(high_slower.at("settle_low_ns"), 51, 0.1);
    CHECK_NEAR(high_slower.at("settle_ns"), 251, 0.1);

    std::ofstream(dir + "/recover.dat") << " time i(vm_low) i(vm_high)\n0 1e-6 1e-6\n1e-9 garbled 1e-6\n";
    CHECK_THROWS(pump_recover_figures(dir));
    std::ofstream(dir + "/recover.dat") << " time i(vm_low)\n0 1e-6\n1e-9 1e-6\n";
    CHECK_THROWS(pump_recover_figures(dir));
    std::remove((dir + "/recover.dat").c_str());
    CHECK_THROWS(pump_recover_figures(dir));
    std::remove(dir.c_str());
}

// WHOLE BENCH FROM FILES
// tests/cases/pump_good holds piecewise-linear waveforms whose figures were worked out by hand.
// After a first cycle of +5 fC, the locked cycles 1 to 3 carry +0.385 fC at vcp 0.3 V, -1.23 fC
// at 0.6 V and -0.84 fC at 0.9 V, so the largest magnitude sits between the other two, and a
// -4 nA and a +6 nA step of 4.99 ns sit in the off windows of cycles 2 and 3 (0.3 and 0.9 V).
// Every locked UP and DN pulse is 150 ps wide at the half level.
// Cycles 4 to 7 (UP ahead, DN ahead, DN ahead, UP ahead by 10 ps at the gates) carry the
// offset's charge at 40, 80 and 20 uA for vcp 0.3, 0.6 and 0.9 V, and 0, 0.2, 0.4 and 0.6 fC
// more at 3 ns into each cycle, which the order of the signs cancels. The static phase errors
// are -0.3783 fC / 40 uA, +1.23 fC / 80 uA and +0.8300 fC / 20 uA, so the worst sits neither
// at the largest charge nor at the least gain alone.
// Its closed-loop record swings 20 mV (vcp) and 600 mV (r1) until 250 ns, then carries
// triangles of 0.4 mV and 3 mV over the last 100 ns.

TEST(bench_figures_from_known_waveforms) {
    auto dc = figures_of(pump_figures("tests/cases/pump_good"));
    CHECK_NEAR(dc.at("mismatch_pct"), 0.4 / 40.2 * 100, 1e-6);
    CHECK_NEAR(dc.at("icp_min_ua"), 40.0, 1e-9);
    CHECK_NEAR(dc.at("icp_max_ua"), 40.4, 1e-9);
    CHECK(dc.count("charge_max_fc") == 0);
    auto f = figures_of(pump_charge_figures("tests/cases/pump_good"));
    CHECK(f.count("mismatch_pct") == 0);
    CHECK_NEAR(f.at("charge_300_fc"), 0.385 - 4e-9 * 4.99e-9 / 3 * 1e15, 1e-4);
    CHECK_NEAR(f.at("charge_600_fc"), -1.23, 1e-4);
    CHECK_NEAR(f.at("charge_900_fc"), -0.84 + 6e-9 * 4.99e-9 / 3 * 1e15, 1e-4);
    CHECK_NEAR(f.at("charge_max_fc"), 1.23, 1e-4);
    CHECK(f.count("switch_charge_fc") == 0);
    CHECK_NEAR(f.at("pulse_300_ps"), 150, 0.01);
    CHECK_NEAR(f.at("pulse_900_ps"), 150, 0.01);
    CHECK_NEAR(f.at("reverse_current_ua"), 6e-3 * 4.99 / 7, 1e-7);
    CHECK_NEAR(f.at("gain_300_ua"), 40.0, 1e-3);
    CHECK_NEAR(f.at("gain_600_ua"), 80.0, 1e-3);
    CHECK_NEAR(f.at("gain_900_ua"), 20.0, 1e-3);
    CHECK_NEAR(f.at("gain_least_ua"), 20.0, 1e-3);
    CHECK_NEAR(f.at("phase_error_300_ps"), -f.at("charge_300_fc") / 40e-6 * 1e-3, 1e-3);
    CHECK_NEAR(f.at("phase_error_300_ps"), -9.459, 2e-3);
    CHECK_NEAR(f.at("phase_error_600_ps"), 15.375, 1e-3);
    CHECK_NEAR(f.at("phase_error_900_ps"), 41.501, 2e-3);
    CHECK_NEAR(f.at("phase_error_max_ps"), 41.501, 2e-3);
    CHECK(f.count("up_at_rail_ua") == 0);
    CHECK(f.count("vcp_ripple_mv") == 0);
    auto rails = figures_of(pump_rails_figures("tests/cases/pump_good"));
    CHECK_NEAR(rails.at("up_at_rail_ua"), 12 * 0.998125, 1e-4);
    CHECK_NEAR(rails.at("dn_at_rail_ua"), 9 * 0.998125, 1e-4);
    auto loop = figures_of(pump_loop_figures("tests/cases/pump_good"));
    CHECK_NEAR(loop.at("vcp_ripple_mv"), 0.4, 1e-6);
    CHECK_NEAR(loop.at("replica_swing_mv"), 3.0, 1e-6);
}

TEST(bench_refuses_missing_and_garbled_files) {
    CHECK_THROWS(pump_figures("tests/cases/pump_no_both"));
    CHECK_THROWS(pump_figures("tests/cases/pump_garbled_dc"));
    CHECK_THROWS(pump_figures("tests/cases/no_such_folder"));
    CHECK_THROWS(pump_charge_figures("tests/cases/pump_missing"));
    CHECK_THROWS(pump_charge_figures("tests/cases/pump_garbled"));
    CHECK_THROWS(pump_charge_figures("tests/cases/no_such_folder"));
    CHECK_THROWS(pump_rails_figures("tests/cases/pump_missing"));
    CHECK_THROWS(pump_rails_figures("tests/cases/no_such_folder"));
    CHECK_THROWS(pump_loop_figures("tests/cases/pump_no_closed"));
    CHECK_THROWS(pump_loop_figures("tests/cases/pump_garbled"));
    CHECK_THROWS(pump_loop_figures("tests/cases/no_such_folder"));
}
