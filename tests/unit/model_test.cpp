#include <cmath>
#include <cstdio>
#include <fstream>
#include <utility>

#include "../../model/band_room.hpp"
#include "../../model/filter.hpp"
#include "../../model/linear.hpp"
#include "../../model/loop.hpp"
#include "../../model/margins.hpp"
#include "../../model/params.hpp"
#include "../../model/step.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;
const char* budget_blocks = "tests/cases/model_blocks_budget.txt";

LoopBlocks budget_loop() { return loop_blocks_from(KeyFile::read(budget_blocks)); }

// every band the same three points, in Hz at 0.3, 0.6 and 0.9 V
BandCurves flat_bands(double low, double mid, double high) {
    BandCurves curves;
    for (auto& band : curves.band) band = Curve({0.3, 0.6, 0.9}, {low, mid, high});
    return curves;
}

// a loop at N = 32 whose first divided edge comes 'lead' after the first reference edge at 2 ns
Loop loop_with_lead(const LoopBlocks& blocks, Oscillator ring, double lead) {
    Loop loop(blocks, std::move(ring), 0);
    Controls c;
    c.ratio = 32;
    loop.set_controls(c);
    loop.set_state({0.6, 0.6});
    loop.set_ring_phase(32 - 3.2e9 * (2e-9 + lead));
    loop.set_next_divided_edge_cycles(32);
    return loop;
}

}  // namespace

// FILTER

TEST(filter_charges_as_its_closed_form) {
    FilterValues v{6e3, 80e-12, 4e-12};
    LoopFilter filter(v);
    double i = 40e-6, h = 7e-9;
    FilterState x = filter.advance({0, 0}, i, h);
    double cs = v.c1 * v.c2 / (v.c1 + v.c2), tau = v.r * cs;
    double d = i * v.r * cs / v.c2 * (1 - std::exp(-h / tau));
    CHECK_NEAR(x.vcp, (i * h + v.c1 * d) / (v.c1 + v.c2), 1e-9);
    CHECK_NEAR(x.vz, (i * h - v.c2 * d) / (v.c1 + v.c2), 1e-9);
    // two half steps equal one whole
    FilterState y = filter.advance(filter.advance({0, 0}, i, h / 2), i, h / 2);
    CHECK_NEAR(y.vcp, x.vcp, 1e-12);
}

TEST(filter_shares_charge_after_a_pulse) {
    FilterValues v{6e3, 80e-12, 4e-12};
    LoopFilter filter(v);
    FilterState x = filter.advance({0.6, 0.6}, 40e-6, 200e-12);
    x = filter.advance(x, 0, 1e-6);
    double charge = 40e-6 * 200e-12;
    CHECK_NEAR(x.vcp, 0.6 + charge / (v.c1 + v.c2), 1e-7);
    CHECK_NEAR(x.vz, x.vcp, 1e-7);
}

TEST(filter_settles_on_the_preset) {
    FilterValues v{6e3, 80e-12, 4e-12};
    LoopFilter filter(v);
    FilterState x = filter.advance({0, 0}, 0, 50e-6, true, {0.58, 20e3});
    CHECK_NEAR(x.vcp, 0.58, 1e-6);
    CHECK_NEAR(x.vz, 0.58, 1e-6);
    x = filter.advance({0, 0}, 1e-6, 50e-6, true, {0.58, 20e3});
    CHECK_NEAR(x.vcp, 0.58 + 1e-6 * 20e3, 1e-5);
}

TEST(filter_impedance_at_both_ends) {
    FilterValues v{6e3, 80e-12, 4e-12};
    LoopFilter filter(v);
    double re, im;
    filter.impedance(2 * pi * 1e3, re, im);
    CHECK_NEAR(im, -1 / (2 * pi * 1e3 * 84e-12), 1e3);
    filter.impedance(2 * pi * 1e9, re, im);
    CHECK_NEAR(im, -1 / (2 * pi * 1e9 * 4e-12), 1);
}

// LINEAR LOOP

TEST(margin_matches_the_hand_formula) {
    LinearLoop loop;
    loop.filter = {6e3, 80e-12, 4e-12};
    loop.kpd = 40e-6 / (2 * pi);
    loop.kvco = 1.45e9;
    loop.ratio = 32;
    loop.delay = 5e-9;
    double fc = loop.crossover_hz();
    CHECK_NEAR(std::abs(loop.open_loop(fc)), 1, 1e-6);
    double wc = 2 * pi * fc, cs = 80e-12 * 4e-12 / 84e-12;
    double hand = (std::atan(wc * 6e3 * 80e-12) - std::atan(wc * 6e3 * cs) - wc * 5e-9) * 180 / pi;
    CHECK_NEAR(loop.phase_margin_deg(), hand, 1e-6);
    // the budget's figures: 1.5 MHz crossover, about 62 degrees with the delay
    CHECK_NEAR(fc, 1.6e6, 0.2e6);
    CHECK_NEAR(loop.phase_margin_deg(), 62, 2);
    // doubling the gain moves the crossover up and the bandwidth with it
    double bw = loop.bandwidth_hz();
    loop.kpd *= 2;
    CHECK(loop.crossover_hz() > 1.6 * fc);
    CHECK(loop.bandwidth_hz() > 1.6 * bw);
}

TEST(control_pole_takes_its_angle_off_the_margin) {
    LinearLoop loop;
    loop.filter = {6e3, 80e-12, 4e-12};
    loop.kpd = 40e-6 / (2 * pi);
    loop.kvco = 1.45e9;
    loop.ratio = 32;
    loop.delay = 5e-9;
    const double bare_fc = loop.crossover_hz(), bare_margin = loop.phase_margin_deg(), bare_bw = loop.bandwidth_hz();

    loop.control_pole = 10 * bare_fc;
    double fc = loop.crossover_hz(), wc = 2 * pi * fc, cs = 80e-12 * 4e-12 / 84e-12;
    CHECK_NEAR(std::abs(loop.open_loop(fc)), 1, 1e-6);
    double hand = (std::atan(wc * 6e3 * 80e-12) - std::atan(wc * 6e3 * cs) - wc * 5e-9 - std::atan(fc / loop.control_pole)) * 180 / pi;
    CHECK_NEAR(loop.phase_margin_deg(), hand, 1e-6);
    // the crossover hardly moves, so the margin falls by atan(1/10), 5.7 degrees
    CHECK_NEAR(fc, bare_fc, 0.01 * bare_fc);
    CHECK_NEAR(bare_margin - loop.phase_margin_deg(), std::atan(0.1) * 180 / pi, 0.2);
    CHECK(loop.bandwidth_hz() > bare_bw);  // the extra lag peaks the closed loop a little

    // a pole at twice the crossover
    loop.control_pole = 2 * bare_fc;
    CHECK_NEAR(bare_margin - loop.phase_margin_deg(), std::atan(0.5) * 180 / pi, 2.5);
    CHECK(bare_margin - loop.phase_margin_deg() > 20);
}

// LOOP MODEL

// A second-order loop (C2 near zero, bandwidth far below the reference): the phase error after a
// step follows e^(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t).
TEST(step_response_matches_the_second_order_loop) {
    LoopBlocks blocks = budget_loop();
    blocks.filter = {2e3, 80e-12, 0.08e-12};
    double kvco = 1.45e9, f0 = 3.2e9, n = 32, step = 100e-12;
    Oscillator ring = [&](int, double v, double) { return f0 + kvco * (v - 0.6); };
    Reference reference;
    reference.first = 2e-9;
    Loop loop(blocks, ring, 0, reference);
    Controls c;
    c.ratio = 32;
    loop.set_controls(c);
    loop.set_state({0.6, 0.6});
    loop.set_ring_phase(n - f0 * (reference.first + step));
    loop.set_next_divided_edge_cycles(n);
    std::vector<Cycle> cycles;
    loop.on_cycle = [&](const Cycle& cycle) { cycles.push_back(cycle); };
    loop.run_until(3e-6);

    double kpd = 40e-6 / (2 * pi), ko = 2 * pi * kvco;
    double wn = std::sqrt(kpd * ko / (n * 80e-12)), zeta = 2e3 * 80e-12 / 2 * wn;
    double wd = wn * std::sqrt(1 - zeta * zeta);
    CHECK(cycles.size() > 250);
    // the first UP pulse's Icp R step already speeds the ring a little
    CHECK_NEAR(cycles[0].offset, step, 2e-12);
    double worst = 0;
    for (const auto& cycle : cycles) {
        double t = cycle.ref_time - reference.first;
        double expected = step * std::exp(-zeta * wn * t) * (std::cos(wd * t) - zeta / std::sqrt(1 - zeta * zeta) * std::sin(wd * t));
        worst = std::max(worst, std::fabs(cycle.offset - expected));
    }
    CHECK_NEAR(worst, 0, 0.05 * step);
}

TEST(sign_chain_reference_leads_up_wider_vcp_up_frequency_up) {
    LoopBlocks blocks = budget_loop();
    Oscillator ring = [](int, double v, double) { return 3.2e9 + 1.45e9 * (v - 0.6); };
    for (double lead : {50e-12, -50e-12}) {
        Loop loop = loop_with_lead(blocks, ring, lead);
        double f_before = loop.ring_frequency();
        Cycle first{};
        bool seen = false;
        loop.on_cycle = [&](const Cycle& cycle) { if (!seen) first = cycle, seen = true; };
        loop.run_until(7e-9);
        CHECK(seen);
        CHECK_NEAR(first.offset, lead, 1e-13);
        // a reference that leads gives a wider UP, net charge in, vcp and the ring up
        if (lead > 0) {
            CHECK(first.charge > 0);
            CHECK(loop.state().vcp > 0.6);
            CHECK(loop.ring_frequency() > f_before);
        } else {
            CHECK(first.charge < 0);
            CHECK(loop.state().vcp < 0.6);
            CHECK(loop.ring_frequency() < f_before);
        }
        CHECK_NEAR(first.charge, 40e-6 * lead, 0.02e-15);
    }
}

// A ring on exactly 3.2 GHz whatever vcp does repeats the same 100 ps lead every cycle, so the
// second and third packets fall short of the first by the pump's memory alone.
TEST(pump_memory_two_packets_known_answer) {
    LoopBlocks blocks = budget_loop();
    blocks.pump.memory_fraction = 0.1;
    blocks.pump.memory_time = 20e-9;
    Oscillator ring = [](int, double, double) { return 3.2e9; };
    const double lead = 100e-12;
    Loop loop = loop_with_lead(blocks, ring, lead);
    std::vector<Cycle> cycles;
    loop.on_cycle = [&](const Cycle& cycle) { cycles.push_back(cycle); };
    loop.run_until(27e-9);
    CHECK(cycles.size() == 3);
    const double q = blocks.pump.packet(lead), a = std::exp(-10e-9 / 20e-9);
    CHECK_NEAR(cycles[0].charge, q, 1e-21);
    CHECK_NEAR(cycles[1].charge, q - 0.1 * q * a, 1e-21);
    CHECK_NEAR(cycles[2].charge, q - 0.1 * q * (a + a * a), 1e-21);
}

// PARAMETER FILES

TEST(parameter_file_missing_or_garbled_fails) {
    CHECK_THROWS(KeyFile::read("tests/cases/no_such_blocks.txt"));
    CHECK_THROWS(KeyFile::parse("filter_r_ohm\n", "garbled"));
    CHECK_THROWS(KeyFile::parse("filter_r_ohm 6e3\nfilter_r_ohm 6e3\n", "twice"));
    CHECK_THROWS(KeyFile::parse("filter_r_ohm 6e3 x\n", "garbled").values("filter_r_ohm"));
    CHECK_THROWS(KeyFile::parse("a nan\n", "nan").value("a"));
    CHECK_THROWS(blocks_from(KeyFile::parse("corner tt\nvdd_v 1.2\n", "short")));
    CHECK_THROWS(loop_blocks_from(KeyFile::read("tests/cases/model_blocks_sign.txt")));
    CHECK(blocks_from(KeyFile::read(budget_blocks)).curves.frequency(4, 0.6) > 3e9);
    CHECK_NEAR(blocks_from(KeyFile::read(budget_blocks)).control_pole, 35e6, 1);
    CHECK_THROWS(blocks_from(KeyFile::read("tests/cases/model_blocks_no_pole.txt")));
}

// BANDWIDTH AND MARGIN

TEST(margins_cover_every_locking_band_and_keep_the_extremes) {
    Blocks blocks = blocks_from(KeyFile::read(budget_blocks));
    LoopMargins margins = loop_margins(blocks);
    CHECK(margins.points.size() == 16);
    double least = INFINITY, most = 0, margin = INFINITY;
    for (const auto& p : margins.points) {
        CHECK(p.ratio >= 24 && p.ratio <= 32);
        least = std::min(least, p.bandwidth_hz / 1e6);
        most = std::max(most, p.bandwidth_hz / 1e6);
        margin = std::min(margin, p.margin_deg);
    }
    CHECK(margins.bw_min_mhz == least && margins.bw_max_mhz == most && margins.pm_min_deg == margin);
    // the model bench's figures on the budget loop before the margins had a function of their own
    CHECK_NEAR(margins.bw_min_mhz, 2.27439, 1e-5);
    CHECK_NEAR(margins.bw_max_mhz, 2.94812, 1e-5);
    CHECK_NEAR(margins.pm_min_deg, 58.7291, 1e-4);
}

TEST(margins_fall_with_a_tenth_of_the_resistor_and_need_every_ratio) {
    Blocks blocks = blocks_from(KeyFile::read(budget_blocks));
    double wide = loop_margins(blocks).pm_min_deg;
    blocks.loop.filter.r /= 10;
    CHECK(loop_margins(blocks).pm_min_deg < wide - 20);
    // no band reaches 2.4 GHz
    blocks.curves = flat_bands(2.5e9, 2.9e9, 3.3e9);
    CHECK_THROWS(loop_margins(blocks));
}

// STEP COMPARISON

TEST(step_error_is_the_worst_difference_over_the_peak) {
    std::vector<double> transistor, model;
    for (int i = 0; i < 40; ++i) {
        double dev = i < 20 ? 6e-3 * std::exp(-i / 5.0) : 0;
        transistor.push_back(0.6 + dev);
        model.push_back(0.61 + 1.1 * dev);  // own settled value, 10% more response
    }
    double peak;
    CHECK_NEAR(step_error_pct(transistor, model, 20, peak), 10, 1e-9);
    CHECK_NEAR(peak, 6e-3, 1e-12);
    // the worst difference late in the span, then early
    auto late = model;
    late[15] += 1.2e-3;
    CHECK_NEAR(step_error_pct(transistor, late, 20, peak), 100 * (1.2e-3 + 0.1 * 6e-3 * std::exp(-3.0)) / 6e-3, 1e-9);
    auto early = model;
    early[1] -= 1.5e-3;
    CHECK_NEAR(step_error_pct(transistor, early, 20, peak), 100 * std::fabs(-1.5e-3 + 0.1 * 6e-3 * std::exp(-0.2)) / 6e-3, 1e-9);
    CHECK_THROWS(step_error_pct(transistor, std::vector<double>(5, 0.6), 20, peak));
    CHECK_THROWS(step_error_pct(std::vector<double>(40, 0.6), std::vector<double>(40, 0.6), 20, peak));
}

TEST(spur_follows_offset_and_gain) {
    FilterValues v{6e3, 80e-12, 4e-12};
    double a = spur_dbc(v, 40e-6, 4e-12, 1.45e9, 100e6);
    // twice the offset or twice the gain: 6 dB up
    CHECK_NEAR(spur_dbc(v, 40e-6, 8e-12, 1.45e9, 100e6) - a, 6.02, 0.02);
    CHECK_NEAR(spur_dbc(v, 40e-6, 4e-12, 2.9e9, 100e6) - a, 6.02, 0.01);
    // hand figure: 2 Icp dt / T into about 1 / (w C2)
    double w = 2 * pi * 100e6, ripple = 2 * 40e-6 * 4e-12 / 10e-9 / (w * 4e-12);
    CHECK_NEAR(a, 20 * std::log10(1.45e9 * ripple / 200e6), 0.3);
}

// BAND ROOM

// 3 GHz is met exactly at the middle point, 3% short of the top and 10% above the bottom
TEST(band_room_known_answer) {
    BandCurves curves = flat_bands(2.7e9, 3.0e9, 3.09e9);
    BandRoom room = band_room(curves, 5, 3e9);
    CHECK(room.band == 5);
    CHECK_NEAR(room.vcp, 0.6, 1e-9);
    CHECK_NEAR(room.up_pct, 3, 1e-9);
    CHECK_NEAR(room.down_pct, 10, 1e-9);
    CHECK_NEAR(room.least_pct(), 3, 1e-9);
    // at half the target the whole band lies above it
    room = band_room(curves, 5, 1.5e9);
    CHECK_NEAR(room.up_pct, 106, 1e-9);
    CHECK_NEAR(room.down_pct, -80, 1e-9);
}

TEST(band_room_least_side_in_both_orders) {
    BandCurves curves = flat_bands(2.7e9, 3.0e9, 3.09e9);
    curves.band[2] = Curve({0.3, 0.6, 0.9}, {2.91e9, 3.0e9, 3.3e9});
    BandRoom top_short = band_room(curves, 1, 3e9), bottom_short = band_room(curves, 2, 3e9);
    CHECK_NEAR(top_short.least_pct(), 3, 1e-9);
    CHECK_NEAR(bottom_short.up_pct, 10, 1e-9);
    CHECK_NEAR(bottom_short.down_pct, 3, 1e-9);
    CHECK_NEAR(bottom_short.least_pct(), 3, 1e-9);

    // the least over every point, whichever comes first
    BandRoom wide = band_room(flat_bands(2.4e9, 3.0e9, 3.6e9), 0, 3e9);
    CHECK_NEAR(wide.least_pct(), 20, 1e-9);
    CHECK_NEAR(least_room_pct({wide, top_short}), 3, 1e-9);
    CHECK_NEAR(least_room_pct({top_short, wide}), 3, 1e-9);
    CHECK_NEAR(least_room_pct({wide, bottom_short, wide}), 3, 1e-9);
}

TEST(band_room_short_band_unlocked_and_garbled) {
    // a band 2% short of 3 GHz at 0.9 V: negative room above and no vcp
    BandRoom short_band = band_room(flat_bands(2.7e9, 2.8e9, 2.94e9), 3, 3e9);
    CHECK_NEAR(short_band.up_pct, -2, 1e-9);
    CHECK_NEAR(short_band.down_pct, 10, 1e-9);
    CHECK(std::isnan(short_band.vcp));

    // a cold start that did not lock comes out as the worst value
    BandRoom wide = band_room(flat_bands(2.4e9, 3.0e9, 3.6e9), 0, 3e9);
    CHECK_NEAR(least_room_pct({wide, unlocked_room(), short_band}), -100, 1e-9);
    CHECK_NEAR(least_room_pct({unlocked_room(), wide}), -100, 1e-9);

    CHECK_THROWS(least_room_pct({}));
    CHECK_THROWS(band_room(flat_bands(2.7e9, 3.0e9, 3.09e9), 8, 3e9));
    CHECK_THROWS(band_room(flat_bands(2.7e9, 3.0e9, 3.09e9), 0, 0));
    CHECK_THROWS(band_room(flat_bands(2.7e9, 3.0e9, 3.09e9), 0, std::nan("")));
    CHECK_THROWS(band_room(BandCurves{}, 0, 3e9));
}
