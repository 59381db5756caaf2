#include <cmath>

#include "../../meas/lock.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;

// square wave of 1.2 V with 20 ps ramps, high for 5 ns after each rising edge
double square(double t, const std::vector<double>& rises) {
    double v = 0;
    for (double r : rises) {
        if (t < r || t > r + 5.1e-9) continue;
        double up = std::min(1.0, (t - r) / 20e-12);
        double down = std::min(1.0, std::max(0.0, (t - r - 5e-9) / 20e-12));
        v = 1.2 * (up - down);
    }
    return v;
}

struct Synthetic {
    std::vector<double> ref, fb;
    double ripple = 1e-3;
    double charge_sign_flip_at = -1;  // a cycle whose filter charge opposes its error
    bool reversed = false;            // every cycle's charge opposes its error
    bool fixed_ring = false;          // ring at 3.2 GHz whatever the feedback does
};

Table make_table(const Synthetic& s) {
    Table table;
    table.names = {"time", "ref", "fb", "vcp", "vc1", "ring", "idd", "iddh"};
    table.columns.resize(table.names.size());
    double ring_phase = 0;
    size_t fb_index = 0;
    for (double t = 0; t <= 150e-9; t += 2e-12) {
        // the ring makes 32 cycles in each feedback period
        while (fb_index + 1 < s.fb.size() && t >= s.fb[fb_index + 1]) ++fb_index;
        double start = s.fb[fb_index];
        double end = fb_index + 1 < s.fb.size() ? s.fb[fb_index + 1] : start + 10e-9;
        ring_phase = t < s.fb[0] ? 0 : 32 * (t - start) / (end - start);
        if (s.fixed_ring) ring_phase = 3.2e9 * (t - s.fb[0]);
        // charge follows the phase error, one cycle opposes it where asked
        double vc1 = 0.6;
        for (size_t k = 0; k < s.ref.size() && k < s.fb.size(); ++k) {
            if (t < s.ref[k]) break;
            double error = s.fb[k] - s.ref[k] - 3e-12;
            double sign = (s.charge_sign_flip_at >= 0 && static_cast<int>(k) == s.charge_sign_flip_at) ? -1 : 1;
            if (s.reversed) sign = -sign;
            vc1 += sign * 40e-6 * error / 84e-12;
        }
        table.columns[0].push_back(t);
        table.columns[1].push_back(square(t, s.ref));
        table.columns[2].push_back(square(t, s.fb));
        table.columns[3].push_back(vc1 + s.ripple * std::sin(2 * pi * 100e6 * t));
        table.columns[4].push_back(vc1);
        table.columns[5].push_back(std::sin(2 * pi * ring_phase + 0.3));
        table.columns[6].push_back(-10e-3);
        table.columns[7].push_back(-4e-3);
    }
    return table;
}

Synthetic locked(double offset) {
    Synthetic s;
    for (int k = 0; k < 14; ++k) {
        s.ref.push_back(5e-9 + k * 10e-9);
        s.fb.push_back(5e-9 + k * 10e-9 + offset + (k % 2 ? 1e-12 : -1e-12));
    }
    return s;
}

LockSettings settings() {
    LockSettings s;
    s.kvco = 1.28e9;
    return s;
}

}  // namespace

TEST(offsets_are_positive_when_the_reference_leads) {
    auto pairs = pair_edges({10e-9, 20e-9}, {10.05e-9, 19.97e-9}, 10e-9);
    CHECK(pairs.size() == 2);
    CHECK_NEAR(pairs[0].offset, 50e-12, 1e-15);
    CHECK_NEAR(pairs[1].offset, -30e-12, 1e-15);
}

TEST(edges_too_far_apart_are_not_paired) {
    auto pairs = pair_edges({10e-9, 20e-9}, {25.5e-9}, 10e-9);
    CHECK(pairs.empty());
}

TEST(cycles_per_period_counts_both_misses) {
    std::vector<double> input;
    for (int k = 0; k < 200; ++k) input.push_back(k * 1e-9 + 0.5e-9);
    auto counts = cycles_per_period(input, {0, 32e-9, 63e-9, 96e-9});
    CHECK(counts.size() == 3);
    CHECK(counts[0] == 32);
    CHECK(counts[1] == 31);
    CHECK(counts[2] == 33);
}

TEST(tone_amplitude_and_spur) {
    std::vector<double> t, v;
    for (double x = 0; x <= 120e-9; x += 3e-12) {
        t.push_back(x);
        v.push_back(0.6 + 1e-3 * std::sin(2 * pi * 100e6 * x) + 5e-3 * std::sin(2 * pi * 200e6 * x));
    }
    CHECK_NEAR(tone_amplitude(t, v, 100e6, 10e-9, 10), 1e-3, 1e-5);
    CHECK_NEAR(tone_amplitude(t, v, 200e6, 10e-9, 20), 5e-3, 5e-5);
    CHECK_NEAR(spur_dbc(1.28e9, 1e-3, 100e6), -43.876, 0.01);
    CHECK_THROWS(tone_amplitude(t, v, 100e6, 20e-9, 20));
}

// A 10 uV triangle on 0.55 V, period 10 ns, sampled at its corners on steps of 4 ps near each
// corner and 100 ps between, as the settling run's: its fundamental is 8 A / pi^2, the DC level
// must not leak in, and a window that starts off a corner reads the same.
TEST(tone_amplitude_uneven_steps) {
    const double a = 10e-6, period = 10e-9;
    std::vector<double> t, v;
    auto triangle = [&](double x) {
        double phase = std::fmod(x, period) / period;
        return 0.55 + a * (phase < 0.5 ? 4 * phase - 1 : 3 - 4 * phase);
    };
    for (double x = 0; x <= 120e-9 + 1e-15;) {
        t.push_back(x);
        v.push_back(triangle(x));
        double phase = std::fmod(x + 1e-15, period / 2);
        x += (phase < 400e-12 || phase > period / 2 - 400e-12) ? 4e-12 : 100e-12;
        double corner = std::ceil((t.back() + 1e-15) / (period / 2)) * (period / 2);
        if (x > corner) x = corner;
    }
    double fundamental = 8 * a / (pi * pi);
    CHECK_NEAR(tone_amplitude(t, v, 100e6, 10e-9, 9), fundamental, 1e-3 * fundamental);
    CHECK_NEAR(tone_amplitude(t, v, 100e6, 13.7e-9, 9), fundamental, 1e-3 * fundamental);
    CHECK_NEAR(tone_amplitude(t, v, 200e6, 10e-9, 18), 0, 1e-3 * fundamental);
    std::vector<double> level(t.size(), 0.55);
    CHECK(tone_amplitude(t, level, 100e6, 10e-9, 9) < 1e-12);
}

TEST(locked_run_figures) {
    Table table = make_table(locked(3e-12));
    auto f = measure_phase(table, settings());
    CHECK_NEAR(f.drift_ps, 2.0, 0.05);
    CHECK_NEAR(f.mean_offset_ps, 3.0, 0.05);
    CHECK_NEAR(f.static_phase_error_ps, 3.0, 0.05);
    CHECK_NEAR(f.ripple_mv, 1.0, 0.02);
    CHECK_NEAR(f.ref_spur_dbc, -43.876, 0.2);
    auto h = measure_hold(table, settings());
    CHECK(h.count_errors == 0);
    CHECK(h.counted_periods >= 9);
    CHECK_NEAR(h.power_mw, 22.0, 1e-6);
}

TEST(static_phase_error_is_the_magnitude) {
    auto f = measure_phase(make_table(locked(-7e-12)), settings());
    CHECK_NEAR(f.mean_offset_ps, -7.0, 0.05);
    CHECK_NEAR(f.static_phase_error_ps, 7.0, 0.05);
}

TEST(wrong_count_in_the_window) {
    auto s = locked(0);
    for (auto& e : s.fb) e = std::round(e / 312.5e-12) * 312.5e-12 + 100e-12;
    s.fixed_ring = true;
    CHECK(measure_hold(make_table(s), settings()).count_errors == 0);
    s.fb[11] += 312.5e-12;  // period 10 holds 33 cycles, period 11 holds 31
    CHECK(measure_hold(make_table(s), settings()).count_errors == 2);
}

TEST(settled_offset_sets_the_sign_reference) {
    auto s = locked(20e-12);  // ahead by 20 ps, with charge for a 3 ps settled offset
    LockSettings at_settled = settings();
    at_settled.settled_offset = 30e-12;
    auto given = measure_phase(make_table(s), at_settled);
    CHECK(given.judged_cycles >= 10);
    CHECK(given.sign_errors == given.judged_cycles);  // judged from 30 ps, every charge looks wrong
    CHECK_NEAR(given.balance_offset_ps, 30.0, 1e-9);
    auto fitted = measure_phase(make_table(s), settings());
    CHECK_NEAR(fitted.balance_offset_ps, 3.0, 0.05);
    CHECK(fitted.judged_cycles >= 10);
    CHECK(fitted.sign_errors == 0);
}

namespace {

// a frequency transient: the phase swings below zero and is still rising at the end, so the
// end window's mean (49.9 ps) lies far from the 3 ps where the charge changes sign
Synthetic transient() {
    const double offsets[14] = {250, 180, 100, 40, -20, -40, -10, 20, 45, 70, 90, 105, 115, 124};
    Synthetic s;
    for (int k = 0; k < 14; ++k) {
        s.ref.push_back(5e-9 + k * 10e-9);
        s.fb.push_back(5e-9 + k * 10e-9 + offsets[k] * 1e-12);
    }
    return s;
}

}  // namespace

TEST(sign_check_passes_a_frequency_transient) {
    auto f = measure_phase(make_table(transient()), settings());
    CHECK_NEAR(f.mean_offset_ps, 49.9, 0.05);
    CHECK_NEAR(f.balance_offset_ps, 3.0, 0.05);
    CHECK(f.judged_cycles >= 10);
    CHECK(f.sign_errors == 0);
    // judged from the window's mean, the cycles at 40 and 20 ps would count
    LockSettings from_mean = settings();
    from_mean.settled_offset = f.mean_offset_ps * 1e-12;
    CHECK(measure_phase(make_table(transient()), from_mean).sign_errors == 2);
}

TEST(sign_check_counts_a_wrong_signed_correction) {
    auto s = transient();
    s.reversed = true;
    auto f = measure_phase(make_table(s), settings());
    CHECK_NEAR(f.balance_offset_ps, 49.9, 0.05);  // no rising line: the window's mean stands
    CHECK(f.judged_cycles >= 10);
    CHECK(f.sign_errors >= f.judged_cycles - 2);
    auto one = transient();
    one.charge_sign_flip_at = 9;  // the cycle at 70 ps
    CHECK(measure_phase(make_table(one), settings()).sign_errors == 1);
}

TEST(balance_offset_fits_the_charges_near_zero) {
    // a line through 4 ps at 40 uA within 150 ps; the cycles beyond do not count
    std::vector<double> offsets{-60e-12, -20e-12, 10e-12, 40e-12, 120e-12, 400e-12, -900e-12};
    std::vector<double> charges;
    for (double o : offsets) charges.push_back(std::fabs(o) > 150e-12 ? 1e-12 : 40e-6 * (o - 4e-12));
    CHECK_NEAR(balance_offset(offsets, charges, 50e-12) * 1e12, 4.0, 1e-6);
    std::vector<double> few{-60e-12, 10e-12, 400e-12}, few_charges{-2e-15, 0.2e-15, 16e-15};
    CHECK_NEAR(balance_offset(few, few_charges, 50e-12) * 1e12, 50.0, 1e-9);
    std::vector<double> short_charges{1e-15};
    CHECK_THROWS(balance_offset(offsets, short_charges, 0));
}

TEST(sign_errors_follow_the_charge) {
    auto s = locked(0);
    for (int k = 0; k < 4; ++k) s.fb[k] += (4 - k) * 40e-12;  // a decaying step, reference ahead
    auto clean = measure_phase(make_table(s), settings());
    CHECK(clean.judged_cycles >= 3);
    CHECK(clean.sign_errors == 0);
    s.charge_sign_flip_at = 1;
    auto flipped = measure_phase(make_table(s), settings());
    CHECK(flipped.sign_errors == 1);
}

TEST(unlocked_or_broken_input_fails) {
    auto s = locked(0);
    s.fb.resize(3);
    CHECK_THROWS(measure_phase(make_table(s), settings()));
    CHECK_THROWS(measure_hold(make_table(s), settings()));
    Table table = make_table(locked(0));
    table.names[2] = "other";
    CHECK_THROWS(measure_phase(table, settings()));
}

namespace {

// trapezoid clock of 0 to 1.2 V: rising ramp over rise_ramp, falling over fall_ramp
Table trapezoid(double rise_ramp, double fall_ramp) {
    Table table;
    table.names = {"time", "fb"};
    table.columns.resize(2);
    for (double t = 0; t <= 30e-9; t += 1e-12) {
        double phase = std::fmod(t, 10e-9);
        double v = 0;
        if (phase < 2e-9) v = 0;
        else if (phase < 2e-9 + rise_ramp) v = 1.2 * (phase - 2e-9) / rise_ramp;
        else if (phase < 7e-9) v = 1.2;
        else if (phase < 7e-9 + fall_ramp) v = 1.2 * (1 - (phase - 7e-9) / fall_ramp);
        table.columns[0].push_back(t);
        table.columns[1].push_back(v);
    }
    return table;
}

}  // namespace

TEST(edge_rates_of_unequal_ramps) {
    // 10-90% of a linear ramp is 0.8 of it
    auto slow_rise = edge_rates(trapezoid(200e-12, 50e-12), "fb", 1.2, 1e-9);
    CHECK_NEAR(slow_rise.rise, 160e-12, 0.5e-12);
    CHECK_NEAR(slow_rise.fall, 40e-12, 0.5e-12);
    auto slow_fall = edge_rates(trapezoid(50e-12, 200e-12), "fb", 1.2, 1e-9);
    CHECK_NEAR(slow_fall.rise, 40e-12, 0.5e-12);
    CHECK_NEAR(slow_fall.fall, 160e-12, 0.5e-12);
}

TEST(edge_rates_skip_edges_before_the_start_time) {
    Table table = trapezoid(200e-12, 50e-12);
    auto& v = table.columns[1];
    for (size_t i = 2000; i < 2400; ++i) v[i] = 1.2 * (i - 2000) / 400.0;  // first rise twice as slow
    CHECK_NEAR(edge_rates(table, "fb", 1.2, 3e-9).rise, 160e-12, 0.5e-12);
    CHECK(edge_rates(table, "fb", 1.2, 1e-9).rise > 170e-12);
}

TEST(a_turning_edge_is_not_complete) {
    Table table = trapezoid(200e-12, 50e-12);
    auto& t = table.columns[0];
    auto& v = table.columns[1];
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] > 10.5e-9 && t[i] < 10.7e-9) v[i] = 0.6;  // a runt that turns at mid-rail
    auto rates = edge_rates(table, "fb", 1.2, 1e-9);
    CHECK_NEAR(rates.rise, 160e-12, 0.5e-12);
    CHECK(transitions(t, v, 0.12, 1.08, 1e-9).rise.size() == 3);
}

TEST(edge_rates_need_both_edges) {
    Table flat = trapezoid(200e-12, 50e-12);
    for (auto& v : flat.columns[1]) v = 0.3;
    CHECK_THROWS(edge_rates(flat, "fb", 1.2, 0));
    CHECK_THROWS(edge_rates(trapezoid(200e-12, 50e-12), "fb", 1.2, 28e-9));
    CHECK_THROWS(edge_rates(trapezoid(200e-12, 50e-12), "ref", 1.2, 0));
    CHECK_THROWS(edge_rates(trapezoid(200e-12, 50e-12), "fb", 0, 0));
}

TEST(edge_error_takes_the_worse_side) {
    CHECK_NEAR(edge_error_pct({160e-12, 40e-12}, {168e-12, 40e-12}), 5.0, 1e-9);
    CHECK_NEAR(edge_error_pct({160e-12, 40e-12}, {160e-12, 36e-12}), 10.0, 1e-9);
    CHECK_NEAR(edge_error_pct({160e-12, 40e-12}, {176e-12, 38e-12}), 10.0, 1e-9);
    CHECK_NEAR(edge_error_pct({160e-12, 40e-12}, {168e-12, 36e-12}), 10.0, 1e-9);
    CHECK_NEAR(edge_error_pct({40e-12, 160e-12}, {36e-12, 168e-12}), 10.0, 1e-9);
    // a stand-in with rise and fall swapped
    CHECK_NEAR(edge_error_pct({160e-12, 40e-12}, {40e-12, 160e-12}), 300.0, 1e-9);
    CHECK_THROWS(edge_error_pct({0, 40e-12}, {160e-12, 40e-12}));
}

TEST(edge_shape_keeps_unequal_edges) {
    // linear ramps: the half-swing crossing sits half way up each ramp
    auto shape = edge_shape(trapezoid(200e-12, 50e-12), "fb", 1.2, 1e-9, 4e-12);
    CHECK_NEAR(shape.high_time, 5e-9 - 100e-12 + 25e-12, 1e-12);
    CHECK_NEAR(shape.rise_time.front(), -100e-12, 4e-12);
    CHECK_NEAR(shape.rise_time.back(), 100e-12, 4e-12);
    CHECK_NEAR(shape.fall_time.front(), -25e-12, 4e-12);
    CHECK_NEAR(shape.fall_time.back(), 25e-12, 4e-12);
    CHECK(shape.rise_level.front() == 0 && shape.rise_level.back() == 1);
    CHECK(shape.fall_level.front() == 1 && shape.fall_level.back() == 0);
    auto swapped = edge_shape(trapezoid(50e-12, 200e-12), "fb", 1.2, 1e-9, 4e-12);
    CHECK_NEAR(swapped.rise_time.back(), 25e-12, 4e-12);
    CHECK_NEAR(swapped.fall_time.back(), 100e-12, 4e-12);
}

TEST(edge_shape_needs_a_whole_period) {
    CHECK_THROWS(edge_shape(trapezoid(200e-12, 50e-12), "fb", 1.2, 23e-9, 4e-12));
    CHECK_THROWS(edge_shape(trapezoid(200e-12, 50e-12), "vcp", 1.2, 1e-9, 4e-12));
    Table runt = trapezoid(200e-12, 50e-12);
    for (auto& v : runt.columns[1]) v = std::min(v, 0.9);  // never within 0.5% of the top rail
    CHECK_THROWS(edge_shape(runt, "fb", 1.2, 1e-9, 4e-12));
}

TEST(standin_phase_table_reproduces_the_edges) {
    auto shape = edge_shape(trapezoid(200e-12, 50e-12), "fb", 1.2, 1e-9, 4e-12);
    auto table = standin_phase_table(shape, 100e6, 1.0, 1.0);
    double duty = shape.high_time * 100e6;
    CHECK_NEAR(table.offset, (1 - duty) / 2, 1e-12);
    CHECK(table.phase.front() == 0 && table.phase.back() == 1);
    // sample the stand-in over two periods and measure it as the benches do
    Table standin;
    standin.names = {"time", "fb"};
    standin.columns.resize(2);
    for (double t = 0; t <= 20e-9; t += 1e-12) {
        double x = 100e6 * t + table.offset;
        standin.columns[0].push_back(t);
        standin.columns[1].push_back(1.2 * interpolate(table.phase, table.level, x - std::floor(x)));
    }
    auto rates = edge_rates(standin, "fb", 1.2, 1e-9);
    CHECK_NEAR(rates.rise, 160e-12, 1e-12);
    CHECK_NEAR(rates.fall, 40e-12, 1e-12);
    CHECK_NEAR(standin.columns[0][0] + crossings(standin.columns[0], standin.columns[1], 0.6, Edge::rise)[0], 10e-9, 1e-12);
    // a stretch by 2 doubles only the edge it is given to
    auto stretched = standin_phase_table(shape, 100e6, 2.0, 1.0);
    CHECK_NEAR(stretched.phase[1], table.offset - 2 * 100e-12 * 100e6, 4e-12 * 2e8);
    CHECK_THROWS(standin_phase_table(shape, 100e6, 0, 1.0));
    CHECK_THROWS(standin_phase_table(shape, 100e6, 1.0, 120.0));  // a fall wider than the low phase
}

TEST(mid_period_samples_follow_the_reference) {
    auto s = locked(0);
    Table table = make_table(s);
    auto samples = mid_period_vcp(table, settings());
    CHECK(samples.size() == 14);
    CHECK_NEAR(samples[0].time, 5e-9 + 10e-12 + 5e-9, 1e-12);  // 10 ps to cross vdd/2 on a 20 ps ramp
    CHECK_NEAR(samples[3].time - samples[2].time, 10e-9, 1e-12);
    // the synthetic vcp at mid-period: ripple sin is zero there, so vc1 alone
    CHECK_NEAR(samples[5].vcp, interpolate(table.col("time"), table.col("vc1"), samples[5].time) +
                                   1e-3 * std::sin(2 * pi * 100e6 * samples[5].time), 1e-9);
    table.names[1] = "other";
    CHECK_THROWS(mid_period_vcp(table, settings()));
}

namespace {

// fb edges with the ring running at 3.2 GHz, the first period after waking one cycle long
Table waking(double first_period_cycles) {
    Synthetic s;
    s.fixed_ring = true;
    double edge = 4e-9;
    for (int k = 0; k < 4; ++k) {
        s.fb.push_back(edge);
        edge += (k == 0 ? first_period_cycles : 32) * 312.5e-12;
    }
    s.ref = s.fb;
    return make_table(s);
}

}  // namespace

TEST(divider_start_skips_a_long_first_period) {
    auto regular = divider_start(waking(32), settings(), 3e-9);
    CHECK_NEAR(regular.edge, 4e-9 + 10e-12, 1e-12);
    CHECK(regular.edges_before == 0);
    auto slow_wake = divider_start(waking(33), settings(), 3e-9);
    CHECK_NEAR(slow_wake.edge, 4e-9 + 33 * 312.5e-12 + 10e-12, 1e-12);
    CHECK(slow_wake.edges_before == 1);
    auto short_wake = divider_start(waking(14), settings(), 3e-9);
    CHECK(short_wake.edges_before == 1);
}

TEST(divider_start_refuses_an_early_or_missing_divider) {
    CHECK_THROWS(divider_start(waking(32), settings(), 5e-9));  // fb crossed before the counters were up
    LockSettings n31 = settings();
    n31.divide = 31;
    CHECK_THROWS(divider_start(waking(32), n31, 3e-9));
}

TEST(next_edge_scale_solves_the_quadrature_sum) {
    // source edge 40 ps at scale 1, pin RC time 20 ps: the pin reads sqrt((40 s)^2 + 20^2)
    auto pin = [](double s) { return std::sqrt(std::pow(40e-12 * s, 2) + std::pow(20e-12, 2)); };
    double scale = next_edge_scale(1.0, pin(1.0), 0.7, pin(0.7), 25e-12);
    CHECK_NEAR(pin(scale), 25e-12, 1e-15);
    CHECK_NEAR(scale, 0.375, 1e-6);
    // the trials in either order
    CHECK_NEAR(next_edge_scale(0.7, pin(0.7), 1.0, pin(1.0), 25e-12), 0.375, 1e-6);
    // a target at or below the pin's own time cannot be met
    CHECK_THROWS(next_edge_scale(1.0, pin(1.0), 0.7, pin(0.7), 19e-12));
    CHECK_THROWS(next_edge_scale(1.0, pin(1.0), 1.0, pin(1.0), 25e-12));
    CHECK_THROWS(next_edge_scale(1.0, 30e-12, 0.7, 35e-12, 25e-12));
    CHECK_THROWS(next_edge_scale(-1.0, pin(1.0), 0.7, pin(0.7), 25e-12));
}
