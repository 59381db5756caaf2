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
    at_settled.settled_offset = 3e-12;
    CHECK(measure_phase(make_table(s), at_settled).judged_cycles >= 10);
    CHECK(measure_phase(make_table(s), settings()).judged_cycles == 0);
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
