#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "../../meas/noise.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979323846;
const double f0 = 3.2e9;

// unit-kick sensitivity of the synthetic ring, rad/C
double known_sensitivity(double phase) { return 3e13 * std::cos(2 * pi * phase) + 5e12; }

// A ring whose phase drifts slowly (a 0.2% frequency change over the run, as self-heating gives)
// and steps by the known sensitivity times the charge at every kick, spread over half a cycle.
struct Synthetic {
    std::vector<double> t, v;
    std::vector<Kick> kicks;
    std::vector<double> phases;  // each kick's true phase, cycles after a rising crossing
};

Synthetic kicked_ring(int count, bool double_first) {
    const double period = 1 / f0, settle = 1e-9, drift = 5e13;  // drift in Hz/s
    Synthetic run;
    double charge = 5e-16;
    for (int k = 0; k < count; ++k) {
        double time = settle + 2 * period + k * 5 * period + (k + 0.3) / count * period;
        run.kicks.push_back({time, k == 0 && double_first ? 2 * charge : charge, false});
    }
    std::vector<double> steps;
    auto excess = [&](double time, size_t known) {
        double phase = 2 * pi * drift * time * time;
        for (size_t k = 0; k < known; ++k) {
            double ramp = std::min(1.0, std::max(0.0, (time - run.kicks[k].time) / (0.5 * period)));
            phase += steps[k] * ramp;
        }
        return phase;
    };
    for (size_t k = 0; k < run.kicks.size(); ++k) {
        double time = run.kicks[k].time;
        double cycles = f0 * time + excess(time, k) / (2 * pi);
        run.phases.push_back(cycles - std::floor(cycles));
        steps.push_back(known_sensitivity(run.phases.back()) * run.kicks[k].charge);
    }
    double stop = run.kicks.back().time + 6 * period;
    for (double time = 0; time <= stop; time += 1e-12) {
        run.t.push_back(time);
        run.v.push_back(0.25 * std::sin(2 * pi * f0 * time + excess(time, steps.size())));
    }
    return run;
}

std::vector<double> decade_points(double from, double to) {
    std::vector<double> f;
    for (double x = from; x <= to * 1.0001; x *= std::pow(10.0, 0.1)) f.push_back(x);
    return f;
}

}  // namespace

// IMPULSE SENSITIVITY

TEST(kick_sensitivity_follows_a_known_phase_step) {
    Synthetic run = kicked_ring(24, false);
    auto responses = kick_responses(run.t, run.v, run.kicks, 1e-9, 5, 2);
    CHECK(responses.size() == 24);
    for (const auto& response : responses)
        CHECK_NEAR(response.sensitivity, known_sensitivity(response.phase), 0.01 * 3e13);
}

TEST(kick_phase_is_measured_from_the_rising_crossing) {
    Synthetic run = kicked_ring(24, false);
    auto responses = kick_responses(run.t, run.v, run.kicks, 1e-9, 5, 2);
    for (size_t k = 0; k < responses.size(); ++k) {
        double error = std::fabs(responses[k].phase - run.phases[k]);
        CHECK(std::min(error, 1 - error) < 0.002);
    }
}

TEST(kick_sensitivity_scales_with_its_own_charge) {
    Synthetic run = kicked_ring(24, true);
    auto responses = kick_responses(run.t, run.v, run.kicks, 1e-9, 5, 2);
    CHECK_NEAR(responses[0].sensitivity, known_sensitivity(responses[0].phase), 0.01 * 3e13);
    CHECK_NEAR(responses[0].charge, 1e-15, 1e-21);
}

TEST(kick_sign_is_a_phase_advance) {
    // a positive step of the excess phase brings the crossings earlier and reads positive
    Synthetic run = kicked_ring(24, false);
    auto responses = kick_responses(run.t, run.v, run.kicks, 1e-9, 5, 2);
    for (const auto& response : responses)
        if (std::fabs(known_sensitivity(response.phase)) > 1e13)
            CHECK((response.sensitivity > 0) == (known_sensitivity(response.phase) > 0));
}

TEST(kicks_without_room_to_fit_throw) {
    Synthetic run = kicked_ring(24, false);
    auto crowded = run.kicks;
    crowded[5].time = crowded[4].time + 1.5 / f0;
    CHECK_THROWS(kick_responses(run.t, run.v, crowded, 1e-9, 5, 2));
    std::vector<double> flat(run.t.size(), 0.1);
    CHECK_THROWS(kick_responses(run.t, flat, run.kicks, 1e-9, 5, 2));
}

TEST(periodic_grid_wraps_around_the_cycle) {
    auto grid = periodic_grid({0.75, 0.25}, {1.0, 3.0}, 4);
    CHECK_NEAR(grid[0], 2.0, 1e-12);  // half way from 0.75 to 1.25
    CHECK_NEAR(grid[1], 3.0, 1e-12);
    CHECK_NEAR(grid[2], 2.0, 1e-12);
    CHECK_NEAR(grid[3], 1.0, 1e-12);
    CHECK_THROWS(periodic_grid({0.5}, {1.0}, 4));
    CHECK_THROWS(periodic_grid({0.5, 1.2}, {1.0, 2.0}, 4));
}

// RING NOISE

TEST(ring_white_noise_from_differential_sensitivity) {
    // s = A sin: the pair's sensitivity difference is 2 A sin, whose mean square is 2 A^2
    const size_t n = 360;
    const double a = 2e13, white = 1e-22;
    std::vector<double> s(n);
    for (size_t i = 0; i < n; ++i) s[i] = a * std::sin(2 * pi * i / n);
    StageNoise stage{std::vector<double>(n, white), std::vector<double>(n, 5e-22),
                     std::vector<double>(n, 0.0), std::vector<double>(n, 0.0)};
    RingNoise ring = ring_noise(s, stage, 3, f0);
    double omega = 2 * pi * f0;
    CHECK_NEAR(ring.y_white, 3 * 2 * a * a * white / (omega * omega), 1e-6 * ring.y_white);
    CHECK_NEAR(ring.y_corner, 0.0, 1e-9);
}

TEST(ring_flicker_through_the_common_mode_mean) {
    // s = A sin + B: the common-mode sum is 2 B, the differential one still 2 A sin
    const size_t n = 360;
    const double a = 2e13, b = 4e12, white = 1e-22, flicker = 1e-17;
    std::vector<double> s(n);
    for (size_t i = 0; i < n; ++i) s[i] = a * std::sin(2 * pi * i / n) + b;
    StageNoise stage{std::vector<double>(n, white), std::vector<double>(n, 0.0),
                     std::vector<double>(n, flicker), std::vector<double>(n, flicker)};
    RingNoise ring = ring_noise(s, stage, 3, f0);
    double omega = 2 * pi * f0;
    double expected_white = 3 * 2 * a * a * white / (omega * omega);
    double expected_flicker = 3 * 4 * b * b * flicker / (omega * omega);
    CHECK_NEAR(ring.y_white, expected_white, 1e-6 * expected_white);
    CHECK_NEAR(ring.y_corner, expected_flicker / expected_white, 1e-6 * expected_flicker / expected_white);
}

TEST(ring_noise_refuses_mismatched_grids) {
    StageNoise stage{std::vector<double>(10, 1e-22), std::vector<double>(10, 1e-22),
                     std::vector<double>(10, 0.0), std::vector<double>(9, 0.0)};
    CHECK_THROWS(ring_noise(std::vector<double>(10, 1e13), stage, 3, f0));
    stage.flicker_cm.resize(10);
    CHECK_THROWS(ring_noise(std::vector<double>(9, 1e13), stage, 3, f0));
}

// WHITE AND CORNER

TEST(white_and_corner_from_a_synthetic_spectrum) {
    auto f = decade_points(1e3, 1e8);
    std::vector<double> s;
    for (double x : f) s.push_back(2e-16 * (1 + 3e5 / x));
    auto fit = fit_white_corner(f, s, 1e4, 1e7);
    CHECK_NEAR(fit.white, 2e-16, 1e-22);
    CHECK_NEAR(fit.corner, 3e5, 1e-3);
    CHECK_NEAR(fit.worst_error, 0.0, 1e-9);
}

TEST(white_spectrum_has_no_corner) {
    auto f = decade_points(1e3, 1e8);
    std::vector<double> s(f.size(), 4e-17);
    auto fit = fit_white_corner(f, s, 1e4, 1e7);
    CHECK_NEAR(fit.white, 4e-17, 1e-23);
    CHECK_NEAR(fit.corner, 0.0, 1e-3);
}

TEST(white_corner_worst_error_found_at_either_end) {
    auto f = decade_points(1e3, 1e8);
    for (double bumped : {1e4, 1e7}) {
        std::vector<double> s;
        for (double x : f) s.push_back((std::fabs(x / bumped - 1) < 1e-3 ? 2 : 1) * 1e-16 * (1 + 1e6 / x));
        auto fit = fit_white_corner(f, s, 1e4, 1e7);
        CHECK(fit.worst_error > 0.4);
    }
}

TEST(white_corner_refuses_a_falling_spectrum_and_a_short_band) {
    auto f = decade_points(1e3, 1e8);
    std::vector<double> rising;
    for (double x : f) rising.push_back(1e-16 * (1 + x / 1e5));
    CHECK_THROWS(fit_white_corner(f, rising, 1e4, 1e7));
    std::vector<double> flat(f.size(), 1e-16);
    CHECK_THROWS(fit_white_corner(f, flat, 1e4, 1.2e4));
}

// RAW FILES

TEST(noise_raw_sums_each_device_into_its_instance) {
    auto spectrum = read_noise_raw("tests/cases/noise_small_spectrum.txt");
    CHECK(spectrum.frequency.size() == 2);
    CHECK_NEAR(spectrum.frequency[1], 1e6, 1e-6);
    CHECK(spectrum.instances.size() == 3);
    // xvco.xq1a holds its VBIC device (3e-9) and its substrate resistor (4e-9); parts are not added
    CHECK_NEAR(spectrum.instances.at("xvco.xq1a")[0], 9e-18 + 16e-18, 1e-30);
    CHECK_NEAR(spectrum.instances.at("xv2i.xn1")[1], 1e-18, 1e-30);
    CHECK_NEAR(spectrum.instances.at("rfix")[0], 0.0, 1e-30);
    CHECK_NEAR(spectrum.output[0], 25e-18, 1e-30);
    auto v2i = instance_sum(spectrum, [](const std::string& name) { return name.rfind("xv2i.", 0) == 0; });
    CHECK_NEAR(v2i[0], 0.0, 1e-30);
    CHECK_NEAR(v2i[1], 1e-18, 1e-30);
}

TEST(noise_raw_missing_garbled_or_unbalanced_throws) {
    CHECK_THROWS(read_noise_raw("tests/cases/noise_no_such_spectrum.txt"));
    CHECK_THROWS(read_noise_raw("tests/cases/noise_garbled_spectrum.txt"));
    CHECK_THROWS(read_noise_raw("tests/cases/noise_unbalanced_spectrum.txt"));
}

TEST(kick_file_missing_or_garbled_throws) {
    CHECK_THROWS(read_kicks("tests/cases/noise_no_such_kicks.txt"));
    CHECK_THROWS(read_kicks("tests/cases/noise_kicks_garbled.txt"));
}

// PLAN

namespace {

// a node of 0.25 V swing that takes a 10 mV step at a calibration kick at 2.6 ns
Table calibration_run() {
    const double kick = 2.6e-9;
    Table table;
    table.names = {"time", "v(ring_p)", "v(ring_n)", "v(xvco.s1p)", "v(xvco.s1n)", "v(xvco.s2p)", "v(xvco.s2n)", "v(pre_p)"};
    table.columns.resize(table.names.size());
    for (double time = 0; time <= 3e-9; time += 0.5e-12) {
        double phase = 2 * pi * f0 * time;
        double step = time > kick + 2e-12 ? 0.01 : 0;
        std::vector<double> row = {time, 2.3 + 0.1 * std::sin(phase), 2.3 - 0.1 * std::sin(phase),
                                   2.3 + 0.125 * std::sin(phase - 2.0) + step, 2.3 - 0.125 * std::sin(phase - 2.0),
                                   2.3 + 0.125 * std::sin(phase - 4.0), 2.3 - 0.125 * std::sin(phase - 4.0),
                                   2.35 + 0.15 * std::sin(phase / 4)};
        for (size_t c = 0; c < row.size(); ++c) table.columns[c].push_back(row[c]);
    }
    return table;
}

}  // namespace

TEST(plan_sizes_the_kick_from_the_calibration_step) {
    // 1 fC over 10 mV is 100 fF
    const double period = 1 / f0;
    KickPlan plan = plan_kicks(calibration_run(), {2.6e-9, 1e-15, false}, 1e-9, 32, 5);
    CHECK_NEAR(plan.period, period, 1e-4 * period);
    CHECK_NEAR(plan.node_cap, 100e-15, 1e-15);
    CHECK_NEAR(plan.node_swing, 0.25, 1e-3);
    CHECK_NEAR(plan.kick_charge, 0.01 * plan.node_cap * 0.25, 1e-18);
    CHECK_NEAR(plan.pre_high - plan.pre_low, 0.3, 2e-3);
    CHECK(plan.kicks.size() == 34);
    CHECK(!plan.kicks[31].check && plan.kicks[32].check && plan.kicks[33].check);
    CHECK_NEAR(plan.kicks[33].charge, 2 * plan.kicks[32].charge, 1e-24);
    CHECK_NEAR(plan.kicks[33].time - plan.kicks[32].time, 5 * period, 1e-3 * period);
    CHECK_NEAR(plan.kicks[1].time - plan.kicks[0].time, (5 + 31.0 / 32) * period, 1e-3 * period);
    CHECK(plan.freeze.size() == 8);
    CHECK_NEAR(plan.freeze[0].levels[0], 2.3, 2e-3);  // ring_p at the rising crossing
    CHECK_NEAR(plan.freeze[4].levels[0], 2.4, 2e-3);  // a quarter cycle later
}

TEST(plan_phases_alternate_between_the_half_cycles) {
    // kicks 0, 2, 4 go up from the cycle's start and 1, 3, 5 down from its end
    KickPlan plan = plan_kicks(calibration_run(), {2.6e-9, 1e-15, false}, 1e-9, 32, 5);
    auto phase = [&](int k) {
        double cycles = (plan.kicks[k].time - plan.origin) / plan.period;
        return cycles - std::floor(cycles);
    };
    CHECK_NEAR(phase(0), 0.5 / 32, 1e-6);
    CHECK_NEAR(phase(1), 31.5 / 32, 1e-6);
    CHECK_NEAR(phase(2), 1.5 / 32, 1e-6);
    CHECK_NEAR(phase(31), 16.5 / 32, 1e-6);
    std::vector<double> phases;
    for (int k = 0; k < 32; ++k) phases.push_back(phase(k));
    CHECK_NEAR(largest_phase_gap(phases), 1.0 / 32, 1e-6);
}

TEST(plan_times_the_kicks_with_a_given_period) {
    KickPlan own = plan_kicks(calibration_run(), {2.6e-9, 1e-15, false}, 1e-9, 32, 5);
    KickPlan slower = plan_kicks(calibration_run(), {2.6e-9, 1e-15, false}, 1e-9, 32, 5, 1.003 / f0);
    CHECK_NEAR(slower.period, 1.003 / f0, 1e-18);
    CHECK_NEAR(slower.origin, own.origin, 1e-15);
    CHECK_NEAR(slower.node_cap, own.node_cap, 1e-18);
    double own_span = own.kicks[31].time - own.origin, slow_span = slower.kicks[31].time - slower.origin;
    CHECK_NEAR(slow_span / own_span, 1.003, 1e-6);
}

// COVERAGE

TEST(kick_phases_over_half_a_cycle_throw) {
    std::vector<double> half;
    for (int k = 0; k < 32; ++k) half.push_back(0.48 + 0.015 * k);
    for (double& phase : half) phase -= std::floor(phase);
    CHECK_NEAR(largest_phase_gap(half), 1 - 31 * 0.015, 1e-9);
    CHECK_THROWS(check_kick_coverage(half, 32));
}

TEST(kick_coverage_finds_the_gap_at_the_wrap_and_inside) {
    std::vector<double> even;
    for (int k = 0; k < 32; ++k) even.push_back((k + 0.5) / 32);
    check_kick_coverage(even, 32);
    CHECK_NEAR(largest_phase_gap(even), 1.0 / 32, 1e-12);

    // one gap of 2.5 spacings, once inside the cycle and once across its end, in either order
    auto inside = even;
    inside.erase(inside.begin() + 10, inside.begin() + 12);
    CHECK_NEAR(largest_phase_gap(inside), 3.0 / 32, 1e-12);
    CHECK_THROWS(check_kick_coverage(inside, 32));
    std::reverse(inside.begin(), inside.end());
    CHECK_THROWS(check_kick_coverage(inside, 32));
    std::vector<double> wrap(even.begin() + 1, even.end() - 1);
    CHECK_NEAR(largest_phase_gap(wrap), 3.0 / 32, 1e-12);
    CHECK_THROWS(check_kick_coverage(wrap, 32));

    // exactly two spacings pass
    auto one_missing = even;
    one_missing.erase(one_missing.begin() + 7);
    check_kick_coverage(one_missing, 32);
}

TEST(kick_coverage_refuses_garbled_phases) {
    CHECK_THROWS(largest_phase_gap({0.5}));
    CHECK_THROWS(largest_phase_gap({0.2, 1.0}));
    CHECK_THROWS(largest_phase_gap({-0.1, 0.4}));
    CHECK_THROWS(largest_phase_gap({0.2, std::nan("")}));
}

TEST(run_period_counts_rising_crossings_after_a_time) {
    std::vector<double> t, v;
    for (double time = 0; time <= 10e-9; time += 1e-12) {
        t.push_back(time);
        double phase = time < 4e-9 ? 3.0e9 * time : 12 + 3.2e9 * (time - 4e-9);  // 3.0 GHz, then 3.2 GHz
        v.push_back(std::sin(2 * pi * phase));
    }
    CHECK_NEAR(run_period(t, v, 4.1e-9), 1 / 3.2e9, 1e-15);
    CHECK_NEAR(run_period(t, v, 0.1e-9), (4e-9 + 19 / 3.2e9 - 1 / 3.0e9) / 30, 1e-15);  // phases 1 to 31
    CHECK_THROWS(run_period(t, v, 9.3e-9));  // three rises left
}

TEST(plan_refuses_a_kick_that_lowers_its_node) {
    Table table;
    table.names = {"time", "v(ring_p)", "v(ring_n)", "v(xvco.s1p)", "v(xvco.s1n)", "v(xvco.s2p)", "v(xvco.s2n)", "v(pre_p)"};
    table.columns.resize(table.names.size());
    for (double time = 0; time <= 3e-9; time += 0.5e-12) {
        double phase = 2 * pi * f0 * time;
        double step = time > 2.602e-9 ? -0.01 : 0;
        std::vector<double> row = {time, 2.3 + 0.1 * std::sin(phase), 2.3 - 0.1 * std::sin(phase),
                                   2.3 + 0.125 * std::sin(phase - 2.0) + step, 2.3, 2.3, 2.3, 2.35 + 0.15 * std::sin(phase / 4)};
        for (size_t c = 0; c < row.size(); ++c) table.columns[c].push_back(row[c]);
    }
    CHECK_THROWS(plan_kicks(table, {2.6e-9, 1e-15, false}, 1e-9, 32, 5));
}

// FILTER AND DIVIDER

TEST(filter_fit_recovers_r_c1_c2) {
    const double r = 6e3, c1 = 80e-12, c2 = 4e-12;
    auto f = decade_points(1e3, 1e8);
    std::vector<double> g, b;
    for (double x : f) {
        double w = 2 * pi * x, d = 1 + w * w * r * r * c1 * c1;
        g.push_back(w * w * r * c1 * c1 / d);
        b.push_back(w * c2 + w * c1 / d);
    }
    FilterFit fit = fit_filter(f, g, b);
    CHECK_NEAR(fit.r, r, 1e-4 * r);
    CHECK_NEAR(fit.c1, c1, 1e-4 * c1);
    CHECK_NEAR(fit.c2, c2, 1e-4 * c2);
    CHECK(fit.worst_error < 1e-4);
}

TEST(stage_jitter_known_answer) {
    // 1e-22 A^2/Hz over a 48 ps edge (0.8 * 1.2 V * 50 fF / 1 mA) gives 4.9e-17 C rms over 1 mA
    CHECK_NEAR(stage_jitter(1e-22, 1e-3, 50e-15, 1.2), std::sqrt(1e-22 * 48e-12 / 2) / 1e-3, 1e-18);
    CHECK_THROWS(stage_jitter(1e-22, 0.0, 50e-15, 1.2));
    CHECK_THROWS(stage_jitter(std::nan(""), 1e-3, 50e-15, 1.2));
}

TEST(oscillator_noise_known_answer) {
    // S_y = 1e-15 /Hz at 1 MHz on 3.2 GHz: 1e-15 * 1.024e19 / 2e12 = 5.12e-9, -82.91 dBc/Hz
    CHECK_NEAR(oscillator_noise_dbc({1e-15}, 3.2e9, 1e6), 10 * std::log10(5.12e-9), 1e-9);
    // sources add as powers: two equal ones are 3.01 dB up, and the order does not matter
    double one = oscillator_noise_dbc({2e-16}, 3.2e9, 1e6);
    CHECK_NEAR(oscillator_noise_dbc({2e-16, 2e-16}, 3.2e9, 1e6) - one, 10 * std::log10(2.0), 1e-9);
    CHECK_NEAR(oscillator_noise_dbc({1e-16, 4e-16, 2e-16}, 3.2e9, 1e6),
               oscillator_noise_dbc({4e-16, 2e-16, 1e-16}, 3.2e9, 1e6), 1e-12);
    // twice the offset is 6.02 dB down; twice the carrier 6.02 dB up
    CHECK_NEAR(oscillator_noise_dbc({1e-15}, 3.2e9, 2e6) - oscillator_noise_dbc({1e-15}, 3.2e9, 1e6),
               -20 * std::log10(2.0), 1e-9);
    CHECK_NEAR(oscillator_noise_dbc({1e-15}, 6.4e9, 1e6) - oscillator_noise_dbc({1e-15}, 3.2e9, 1e6),
               20 * std::log10(2.0), 1e-9);
}

TEST(oscillator_noise_refuses_missing_or_garbled_densities) {
    CHECK_THROWS(oscillator_noise_dbc({}, 3.2e9, 1e6));
    CHECK_THROWS(oscillator_noise_dbc({1e-15, 0.0}, 3.2e9, 1e6));
    CHECK_THROWS(oscillator_noise_dbc({1e-15, -1e-16}, 3.2e9, 1e6));
    CHECK_THROWS(oscillator_noise_dbc({std::nan("")}, 3.2e9, 1e6));
    CHECK_THROWS(oscillator_noise_dbc({1e-15}, 0.0, 1e6));
}
