#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "../../meas/blocks.hpp"
#include "../../meas/command.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;

void filter_points(const FilterFit& filter, std::vector<double>& f, std::vector<std::complex<double>>& y) {
    for (int k = 0; k <= 50; ++k) {
        f.push_back(1e3 * std::pow(10.0, k / 10.0));
        y.push_back(filter_admittance(filter, f.back()));
    }
}

// PACKET TRACES
// A 1 ps grid with one reference cycle every 10 ns from 3 ns. Each cycle's ref edge is at its
// start, fb follows by the cycle's offset, UP starts with ref and DN with fb, and both end
// together 'reset' after the later edge. The current into vcp is i_up while UP is high, minus
// i_dn while DN is high, plus a constant leak. A cycle of kind quiet has no edges at all.
struct Synthetic {
    std::vector<double> t, ref, fb, up, dn, current;
    std::vector<PlannedCycle> plan;
};

Synthetic synthetic_packets(const std::vector<std::pair<double, CycleKind>>& cycles, double reset, double i_up,
                            double i_dn, double leak) {
    Synthetic s;
    for (size_t k = 0; k < cycles.size(); ++k) s.plan.push_back({3e-9 + k * 10e-9, cycles[k].first, cycles[k].second});
    const double stop = s.plan.back().edge + 8e-9;
    // 10 ps linear edges, so each crossing at half level sits 5 ps after its start
    auto pulse = [](double x, double start, double end) {
        auto ramp = [](double y) { return std::min(1.0, std::max(0.0, y / 10e-12)); };
        return ramp(x - start) - ramp(x - end);
    };
    for (long n = 0; n * 1e-12 <= stop + 1e-15; ++n) {
        const double x = n * 1e-12;
        double ref = 0, fb = 0, up = 0, dn = 0;
        for (const auto& cycle : s.plan) {
            if (cycle.kind == CycleKind::quiet) continue;
            const double fb_edge = cycle.edge + cycle.source_offset;
            const double end = std::max(cycle.edge, fb_edge) + reset;
            ref += pulse(x, cycle.edge, cycle.edge + 5e-9);
            fb += pulse(x, fb_edge, fb_edge + 5e-9);
            up += pulse(x, cycle.edge, end);
            dn += pulse(x, fb_edge, end);
        }
        s.t.push_back(x);
        s.ref.push_back(ref);
        s.fb.push_back(fb);
        s.up.push_back(up);
        s.dn.push_back(dn);
        s.current.push_back(i_up * up - i_dn * dn + leak);
    }
    return s;
}

PacketRun run_synthetic(const Synthetic& s) {
    PacketTraces traces{s.t, s.ref, s.fb, s.up, s.dn, s.current};
    return measure_packets(traces, 0.5, s.plan, 2e-9, 8e-9);
}

// DIVIDER TABLE
// Input sine at 3.2 GHz, prescaler output dividing by 4 and rising 'prescaler' after an input
// rising crossing, pre_clk rising 'converter' after it with half-period pulses, and fb rising
// 'counter' after every eighth pre_clk edge with a linear 40 ps ramp.
Table divider_table(double prescaler, double converter, double counter, double stop) {
    const double period = 1 / 3.2e9;
    Table table;
    table.names = {"time", "v(in_p)", "v(in_n)", "v(xdiv.pre_p)", "v(xdiv.pre_n)", "v(xdiv.pre_clk)", "v(fb)", "v(vdd)"};
    table.columns.resize(table.names.size());
    auto square = [](double x, double start, double high, double cycle) {
        if (x < start) return 0.0;
        return std::fmod(x - start, cycle) < high ? 1.0 : 0.0;
    };
    for (long n = 0; n * 1e-12 <= stop + 1e-15; ++n) {
        const double x = n * 1e-12;
        const double input = 0.2 * std::sin(2 * pi * x / period);
        const double pre = square(x, prescaler, 2 * period, 4 * period) - 0.5;
        const double clock = 1.2 * square(x, prescaler + converter, 2 * period, 4 * period);
        // fb after the clock edges at prescaler + converter + 8 m periods of pre_clk
        double fb = 0;
        const double first = prescaler + converter + counter + 4 * period;
        if (x >= first) {
            const double phase = std::fmod(x - first, 32 * period);
            if (phase < 40e-12) fb = 1.2 * phase / 40e-12;
            else if (phase < 16 * period) fb = 1.2;
        }
        const std::vector<double> row = {x, 1.5 + input, 1.5 - input, 1.0 + 0.2 * pre, 1.0 - 0.2 * pre, clock, fb, 1.2};
        for (size_t c = 0; c < row.size(); ++c) table.columns[c].push_back(row[c]);
    }
    return table;
}

// runs a command with SIGNOFF_DIR at a folder, then puts SIGNOFF_DIR back
int run_in(const std::string& name, const std::string& dir) {
    const char* before = std::getenv("SIGNOFF_DIR");
    std::string saved = before ? before : "";
    setenv("SIGNOFF_DIR", dir.c_str(), 1);
    auto restore = [&] { before ? setenv("SIGNOFF_DIR", saved.c_str(), 1) : unsetenv("SIGNOFF_DIR"); };
    try {
        int status = commands()[name]({});
        restore();
        return status;
    } catch (...) {
        restore();
        throw;
    }
}

void copy_file(const std::string& from, const std::string& to) {
    std::ifstream in(from);
    std::ofstream out(to);
    out << in.rdbuf();
    if (!in || !out) throw std::runtime_error("cannot copy " + from);
}

std::string scratch_folder() {
    char name[] = "/tmp/blocks_test_XXXXXX";
    if (!mkdtemp(name)) throw std::runtime_error("no scratch folder");
    return name;
}

}  // namespace

// FILTER

TEST(blocks_filter_fit_recovers_its_elements) {
    std::vector<double> f;
    std::vector<std::complex<double>> y;
    filter_points({6000, 80e-12, 4e-12}, f, y);
    FilterFit fit = fit_filter(f, y);
    CHECK_NEAR(fit.r, 6000, 6000 * 1e-6);
    CHECK_NEAR(fit.c1, 80e-12, 80e-12 * 1e-6);
    CHECK_NEAR(fit.c2, 4e-12, 4e-12 * 1e-6);
    CHECK(worst_fit_error(fit, f, y) < 1e-9);
}

TEST(blocks_filter_fit_keeps_c1_and_c2_apart) {
    std::vector<double> f;
    std::vector<std::complex<double>> y;
    filter_points({2000, 10e-12, 50e-12}, f, y);
    FilterFit fit = fit_filter(f, y);
    CHECK_NEAR(fit.r, 2000, 2000 * 1e-6);
    CHECK_NEAR(fit.c1, 10e-12, 10e-12 * 1e-6);
    CHECK_NEAR(fit.c2, 50e-12, 50e-12 * 1e-6);
}

TEST(blocks_filter_admittance_limits) {
    FilterFit filter{6000, 80e-12, 4e-12};
    // far below the zero: both capacitors; far above: C2 across R
    std::complex<double> low = filter_admittance(filter, 1.0);
    CHECK_NEAR(low.imag() / (2 * pi), 84e-12, 1e-16);
    std::complex<double> high = filter_admittance(filter, 1e12);
    CHECK_NEAR(high.real(), 1 / 6000.0, 1e-9);
}

TEST(blocks_filter_worst_error_found_in_either_order) {
    std::vector<double> f;
    std::vector<std::complex<double>> y;
    FilterFit filter{6000, 80e-12, 4e-12};
    filter_points(filter, f, y);
    auto early = y, late = y;
    early[3] *= 1.02;
    early[40] *= 1.005;
    late[3] *= 1.005;
    late[40] *= 1.02;
    CHECK_NEAR(worst_fit_error(filter, f, early), 0.02 / 1.02, 1e-9);
    CHECK_NEAR(worst_fit_error(filter, f, late), 0.02 / 1.02, 1e-9);
}

TEST(blocks_filter_fit_refuses_bad_data) {
    std::vector<double> f{1e3, 1e4};
    std::vector<std::complex<double>> y{{0, 1e-6}, {0, 1e-5}};
    CHECK_THROWS(fit_filter(f, y));
    // a bare capacitor has no series branch to fit
    std::vector<double> f3{1e3, 1e4, 1e5, 1e6};
    std::vector<std::complex<double>> capacitor;
    for (double x : f3) capacitor.push_back({0, 2 * pi * x * 1e-12});
    CHECK_THROWS(fit_filter(f3, capacitor));
}

TEST(blocks_filter_run_fits_even_points_and_checks_odd_ones) {
    std::vector<double> f;
    std::vector<std::complex<double>> y;
    filter_points({1044, 508e-12, 18.4e-12}, f, y);
    Table ac;
    ac.names = {"frequency", "y_real", "y_imag"};
    ac.columns.resize(3);
    for (size_t k = 0; k < f.size(); ++k) {
        ac.columns[0].push_back(f[k]);
        ac.columns[1].push_back(y[k].real());
        ac.columns[2].push_back(y[k].imag());
    }
    FilterRun run = fit_filter_run(ac);
    CHECK_NEAR(run.fit.r, 1044, 1044 * 1e-6);
    CHECK_NEAR(run.fit.c1, 508e-12, 508e-12 * 1e-6);
    CHECK_NEAR(run.fit.c2, 18.4e-12, 18.4e-12 * 1e-6);
    CHECK(run.fitted == 26 && run.checked == 25);
    CHECK(run.from_hz == 1e3 && run.to_hz == f.back());
    // 2% off on a checked point
    ac.columns[2][7] *= 1.02;
    CHECK_THROWS(fit_filter_run(ac));
}

TEST(blocks_filter_replaced_in_a_whole_set) {
    ParameterSet whole = read_parameters("tests/cases/blocks_good.txt", block_keys());
    ParameterSet before = whole;
    replace_filter(whole, {105, 500e-12, 18e-12});
    CHECK(whole.one("filter_r_ohm") == 105 && whole.one("filter_c1_f") == 500e-12 && whole.one("filter_c2_f") == 18e-12);
    for (size_t k = 0; k < whole.entries.size(); ++k)
        if (whole.entries[k].key.rfind("filter_", 0) != 0) CHECK(whole.entries[k].values == before.entries[k].values);
    ParameterSet curves = read_parameters("tests/cases/blocks_curves.txt", curve_keys());
    CHECK_THROWS(replace_filter(curves, {105, 500e-12, 18e-12}));
}

TEST(blocks_filter_command_writes_the_whole_set) {
    std::string dir = scratch_folder();
    std::vector<double> f;
    std::vector<std::complex<double>> y;
    filter_points({105, 500e-12, 18e-12}, f, y);
    {
        std::ofstream ac(dir + "/filter_ac.txt");
        ac << "frequency y_real y_imag\n";
        ac.precision(12);
        for (size_t k = 0; k < f.size(); ++k) ac << f[k] << ' ' << y[k].real() << ' ' << y[k].imag() << '\n';
    }
    const char* before = std::getenv("SIGNOFF_DIR");
    std::string saved = before ? before : "";
    setenv("SIGNOFF_DIR", dir.c_str(), 1);
    int status = -1;
    try {
        status = commands()["blocks-filter"]({"tests/cases/blocks_good.txt"});
    } catch (...) {
    }
    before ? setenv("SIGNOFF_DIR", saved.c_str(), 1) : unsetenv("SIGNOFF_DIR");
    CHECK(status == 0);
    ParameterSet whole = read_parameters(dir + "/blocks.txt", block_keys());
    ParameterSet good = read_parameters("tests/cases/blocks_good.txt", block_keys());
    CHECK_NEAR(whole.one("filter_r_ohm"), 105, 105 * 1e-5);
    CHECK(whole.at("packet_charge_c") == good.at("packet_charge_c"));
    CHECK(whole.at("band_hz_7") == good.at("band_hz_7"));
    CHECK(whole.one("control_pole_hz") == good.one("control_pole_hz"));
    for (const char* name : {"filter_ac.txt", "blocks.txt"}) std::remove((dir + "/" + name).c_str());
    rmdir(dir.c_str());
}

// THEVENIN SOURCE

TEST(blocks_thevenin_from_two_points_in_either_order) {
    double v = 0.6, r = 7000;
    Thevenin hold = thevenin(0.5, (v - 0.5) / r, 0.7, (v - 0.7) / r);
    CHECK_NEAR(hold.v, 0.6, 1e-12);
    CHECK_NEAR(hold.r, 7000, 1e-6);
    Thevenin swapped = thevenin(0.7, (v - 0.7) / r, 0.5, (v - 0.5) / r);
    CHECK_NEAR(swapped.v, 0.6, 1e-12);
    CHECK_NEAR(swapped.r, 7000, 1e-6);
}

TEST(blocks_thevenin_refuses_a_current_that_rises_with_voltage) {
    CHECK_THROWS(thevenin(0.5, -1e-5, 0.7, 1e-5));
    CHECK_THROWS(thevenin(0.5, 1e-5, 0.5, -1e-5));
}

// CHARGE PACKETS

TEST(blocks_packet_charge_offset_and_widths) {
    const double reset = 160e-12, i_up = 40e-6, i_dn = 30e-6, leak = 2e-9;
    Synthetic s = synthetic_packets({{0, CycleKind::settling}, {-300e-12, CycleKind::packet},
                                     {20e-12, CycleKind::packet}, {0, CycleKind::packet},
                                     {20e-12, CycleKind::repeat}, {0, CycleKind::quiet}},
                                    reset, i_up, i_dn, leak);
    PacketRun run = run_synthetic(s);
    CHECK(run.packets.size() == 3);
    CHECK_NEAR(run.quiescent_current, leak, 1e-15);

    // fb 300 ps early: DN runs 460 ps, UP 160 ps
    const Packet& early = run.packets[0];
    CHECK_NEAR(early.offset, -300e-12, 1e-15);
    CHECK_NEAR(early.up_width, 160e-12, 1e-15);
    CHECK_NEAR(early.dn_width, 460e-12, 1e-15);
    CHECK_NEAR(early.charge, i_up * 160e-12 - i_dn * 460e-12, 1e-21);

    // reference 20 ps ahead: UP runs 20 ps longer, so the charge is positive
    const Packet& late = run.packets[1];
    CHECK_NEAR(late.offset, 20e-12, 1e-15);
    CHECK_NEAR(late.up_width - late.dn_width, 20e-12, 1e-15);
    CHECK_NEAR(late.charge, i_up * 180e-12 - i_dn * 160e-12, 1e-21);
    CHECK(late.charge > 0);

    CHECK_NEAR(run.packets[2].charge, (i_up - i_dn) * 160e-12, 1e-21);
    CHECK_NEAR(run.repeat.charge, late.charge, 1e-21);
    CHECK_NEAR(packet_at(run, 20e-12).charge, late.charge, 1e-25);
    CHECK_THROWS(packet_at(run, 10e-12));
}

TEST(blocks_width_gain_takes_the_offset_sign) {
    Packet ahead{20e-12, 20e-12, 0, 200e-12, 160e-12};
    Packet behind{-20e-12, -20e-12, 0, 150e-12, 194e-12};
    CHECK_NEAR(width_gain(ahead), 2.0, 1e-9);
    CHECK_NEAR(width_gain(behind), 2.2, 1e-9);
    Packet aligned{0, 0, 0, 160e-12, 160e-12};
    CHECK_THROWS(width_gain(aligned));
}

TEST(blocks_packets_need_one_quiet_and_one_repeat) {
    Synthetic no_quiet = synthetic_packets({{0, CycleKind::settling}, {20e-12, CycleKind::packet},
                                            {20e-12, CycleKind::repeat}},
                                           160e-12, 40e-6, 40e-6, 0);
    CHECK_THROWS(run_synthetic(no_quiet));
    Synthetic no_repeat = synthetic_packets({{0, CycleKind::settling}, {20e-12, CycleKind::packet},
                                             {0, CycleKind::quiet}},
                                            160e-12, 40e-6, 40e-6, 0);
    CHECK_THROWS(run_synthetic(no_repeat));
}

TEST(blocks_packets_refuse_a_cycle_with_two_edges_or_an_open_pulse) {
    Synthetic s = synthetic_packets({{0, CycleKind::settling}, {20e-12, CycleKind::packet},
                                     {20e-12, CycleKind::repeat}, {0, CycleKind::quiet}},
                                    160e-12, 40e-6, 40e-6, 0);
    Synthetic twice = s;
    for (size_t k = 0; k < twice.t.size(); ++k)
        if (twice.t[k] >= 16e-9 && twice.t[k] < 16.5e-9) twice.ref[k] = 0;
    CHECK_THROWS(run_synthetic(twice));
    Synthetic open = s;
    for (size_t k = 0; k < open.t.size(); ++k)
        if (open.t[k] >= 13e-9 && open.t[k] < 21.5e-9) open.up[k] = 1;
    CHECK_THROWS(run_synthetic(open));
}

TEST(blocks_packets_group_trains_on_one_period) {
    Synthetic s = synthetic_packets({{0, CycleKind::settling}, {20e-12, CycleKind::packet},
                                     {20e-12, CycleKind::repeat}, {0, CycleKind::settling},
                                     {100e-12, CycleKind::train}, {100e-12, CycleKind::train},
                                     {100e-12, CycleKind::train}, {0, CycleKind::settling},
                                     {-100e-12, CycleKind::train}, {-100e-12, CycleKind::train},
                                     {-100e-12, CycleKind::train}, {-100e-12, CycleKind::train},
                                     {0, CycleKind::quiet}},
                                    160e-12, 40e-6, 40e-6, 0);
    PacketRun run = run_synthetic(s);
    CHECK(run.packets.size() == 1);
    CHECK(run.trains.size() == 2);
    CHECK(run.trains[0].size() == 3);
    CHECK(run.trains[1].size() == 4);
    CHECK_NEAR(run.train_period, 10e-9, 1e-15);
    CHECK_NEAR(run.trains[1][2].charge, -40e-6 * 100e-12, 1e-21);

    Synthetic uneven = s;
    uneven.plan[6].edge += 1e-9;
    CHECK_THROWS(run_synthetic(uneven));
}

// Trains of eight packets that lose a share 0.05 of each earlier packet, decaying by 0.7 a
// period: the fit must give both back, whichever train comes first.
namespace {

std::vector<Packet> memory_train(double first, double fraction, double a) {
    std::vector<Packet> train;
    for (int k = 0; k < 8; ++k) {
        Packet packet{};
        packet.charge = first * (1 - fraction * a * (1 - std::pow(a, k)) / (1 - a));
        train.push_back(packet);
    }
    return train;
}

}  // namespace

TEST(blocks_pump_memory_known_answer_in_either_order) {
    auto up = memory_train(8e-15, 0.05, 0.7), down = memory_train(-9e-15, 0.05, 0.7);
    for (const auto& trains : {std::vector<std::vector<Packet>>{up, down}, std::vector<std::vector<Packet>>{down, up}}) {
        PumpMemory memory = pump_memory(trains, 10e-9);
        CHECK_NEAR(memory.fraction, 0.05, 1e-4);
        CHECK_NEAR(memory.time, -10e-9 / std::log(0.7), 0.1e-9);
    }
    PumpMemory none = pump_memory({memory_train(8e-15, 0, 0.7)}, 10e-9);
    CHECK_NEAR(none.fraction, 0, 1e-9);
}

TEST(blocks_pump_memory_refuses_short_trains_and_a_gain) {
    CHECK_THROWS(pump_memory({}, 10e-9));
    auto up = memory_train(8e-15, 0.05, 0.7);
    CHECK_THROWS(pump_memory({up}, 0));
    CHECK_THROWS(pump_memory({std::vector<Packet>(up.begin(), up.begin() + 2)}, 10e-9));
    CHECK_THROWS(pump_memory({memory_train(8e-15, -0.05, 0.7)}, 10e-9));
    CHECK_THROWS(pump_memory({memory_train(0, 0.05, 0.7)}, 10e-9));
}

TEST(blocks_packet_plan_from_file) {
    auto plan = read_packet_plan("tests/cases/blocks_plan.txt");
    CHECK(plan.size() == 5);
    CHECK(plan[1].kind == CycleKind::packet);
    CHECK_NEAR(plan[1].source_offset, 20e-12, 1e-18);
    CHECK(plan[3].kind == CycleKind::repeat);
    CHECK(plan[4].kind == CycleKind::quiet);
    CHECK_THROWS(read_packet_plan("tests/cases/blocks_plan_garbled.txt"));
    CHECK_THROWS(read_packet_plan("tests/cases/blocks_no_such_plan.txt"));
}

// PARAMETER FILE

TEST(blocks_file_reads_whole_and_in_parts) {
    std::vector<std::string> keys = loop_keys();
    keys.insert(keys.end(), curve_keys().begin(), curve_keys().end());
    keys.insert(keys.end(), divider_keys().begin(), divider_keys().end());
    keys.insert(keys.end(), control_keys().begin(), control_keys().end());
    ParameterSet whole = read_parameters("tests/cases/blocks_good.txt", keys);
    CHECK(whole.corner == "tt");
    CHECK_NEAR(whole.one("filter_r_ohm"), 6000, 1e-9);
    CHECK(whole.at("packet_offset_s").size() == 13);
    CHECK_NEAR(whole.at("band_hz_7").back(), 4.63e9, 1);
    CHECK_NEAR(whole.one("divider_delay_s"), 6.73e-10, 1e-20);
    CHECK_NEAR(whole.one("control_pole_hz"), 13e6, 1e-6);

    ParameterSet loop = read_parameters("tests/cases/blocks_loop.txt", loop_keys());
    CHECK(loop.comments.size() == 1);
    CHECK_NEAR(loop.one("preset_r_ohm"), 7007, 1e-9);
    CHECK_THROWS(read_parameters("tests/cases/blocks_loop.txt", keys));
    CHECK_THROWS(read_parameters("tests/cases/blocks_good.txt", loop_keys()));
}

TEST(blocks_file_refuses_garbled_misplaced_extra_or_missing) {
    std::vector<std::string> keys = loop_keys();
    keys.insert(keys.end(), curve_keys().begin(), curve_keys().end());
    keys.insert(keys.end(), divider_keys().begin(), divider_keys().end());
    keys.insert(keys.end(), control_keys().begin(), control_keys().end());
    CHECK_THROWS(read_parameters("tests/cases/blocks_garbled.txt", keys));
    CHECK_THROWS(read_parameters("tests/cases/blocks_order.txt", keys));
    CHECK_THROWS(read_parameters("tests/cases/blocks_extra.txt", keys));
    CHECK_THROWS(read_parameters("tests/cases/blocks_no_zero.txt", keys));
    CHECK_THROWS(read_parameters("tests/cases/blocks_no_such_file.txt", keys));
}

TEST(blocks_file_checks_counts_and_ranges) {
    ParameterSet loop = read_parameters("tests/cases/blocks_loop.txt", loop_keys());
    auto set_values = [](ParameterSet& set, const std::string& key, std::vector<double> values) {
        for (auto& entry : set.entries)
            if (entry.key == key) entry.values = values;
    };
    ParameterSet short_charge = loop;
    set_values(short_charge, "packet_charge_c", {0, 1e-15});
    CHECK_THROWS(check_parameters(short_charge, loop_keys()));
    ParameterSet narrow = loop;
    set_values(narrow, "packet_offset_s", {-2e-10, -1.5e-10, -8e-11, -4e-11, -2e-11, -1e-11, 0, 1e-11, 2e-11, 4e-11, 8e-11, 1.5e-10, 2e-10});
    CHECK_THROWS(check_parameters(narrow, loop_keys()));
    ParameterSet reversed = loop;
    set_values(reversed, "pump_dn_a", std::vector<double>(11, -4e-5));
    CHECK_THROWS(check_parameters(reversed, loop_keys()));
    ParameterSet close = loop;
    set_values(close, "pump_vcp_v", {0.05, 0.175, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.15});
    CHECK_THROWS(check_parameters(close, loop_keys()));
    ParameterSet two_values = loop;
    set_values(two_values, "pfd_reset_s", {1.6e-10, 1.6e-10});
    CHECK_THROWS(check_parameters(two_values, loop_keys()));
}

TEST(blocks_file_round_trip_and_merge) {
    std::string dir = scratch_folder();
    copy_file("tests/cases/blocks_loop.txt", dir + "/loop_blocks.txt");
    copy_file("tests/cases/blocks_curves.txt", dir + "/band_curves.txt");
    CHECK_THROWS(run_in("blocks", dir));  // divider part missing
    copy_file("tests/cases/blocks_divider.txt", dir + "/divider_delay.txt");
    CHECK_THROWS(run_in("blocks", dir));  // control part missing
    copy_file("tests/cases/blocks_control.txt", dir + "/control_pole.txt");
    CHECK(run_in("blocks", dir) == 0);

    std::vector<std::string> keys = loop_keys();
    keys.insert(keys.end(), curve_keys().begin(), curve_keys().end());
    keys.insert(keys.end(), divider_keys().begin(), divider_keys().end());
    keys.insert(keys.end(), control_keys().begin(), control_keys().end());
    ParameterSet merged = read_parameters(dir + "/blocks.txt", keys);
    ParameterSet good = read_parameters("tests/cases/blocks_good.txt", keys);
    CHECK(merged.entries.size() == good.entries.size());
    for (size_t k = 0; k < good.entries.size(); ++k) {
        CHECK(merged.entries[k].key == good.entries[k].key);
        CHECK(merged.entries[k].values == good.entries[k].values);
    }
    CHECK(merged.comments.size() == 3);
    for (const char* name : {"loop_blocks.txt", "band_curves.txt", "divider_delay.txt", "control_pole.txt", "blocks.txt"})
        std::remove((dir + "/" + name).c_str());
    rmdir(dir.c_str());
}

TEST(blocks_commands_refuse_missing_runs) {
    std::string dir = scratch_folder();
    CHECK_THROWS(run_in("blocks-curves", dir));
    CHECK_THROWS(run_in("blocks-divider", dir));
    CHECK_THROWS(commands()["blocks-loop"]({"tt"}));
    rmdir(dir.c_str());
}

// DIVIDER

TEST(blocks_divider_delay_sums_the_chain) {
    Table table = divider_table(30e-12, 140e-12, 500e-12, 25e-9);
    DividerDelay delay = divider_delay(table, 3e-9, 2);
    CHECK(delay.edges >= 2);
    // prescaler, converter and counter, then half of fb's 40 ps ramp to mid-supply
    CHECK_NEAR(delay.delay, 690e-12, 1.5e-12);
    CHECK(delay.spread < 1e-12);
    CHECK_NEAR(delay.rise, 32e-12, 0.5e-12);
}

TEST(blocks_divider_delay_skips_a_nearer_falling_clock_edge) {
    // a counter slower than half the pre_clk period puts the clock's fall between its rise and fb
    Table table = divider_table(30e-12, 140e-12, 700e-12, 25e-9);
    DividerDelay delay = divider_delay(table, 3e-9, 2);
    CHECK_NEAR(delay.delay, 890e-12, 1.5e-12);
}

TEST(blocks_divider_delay_needs_its_edges) {
    Table table = divider_table(30e-12, 140e-12, 500e-12, 25e-9);
    CHECK_THROWS(divider_delay(table, 3e-9, 5));
    CHECK_THROWS(divider_delay(table, 24e-9, 1));
    Table missing = table;
    missing.names[5] = "v(clk)";
    CHECK_THROWS(divider_delay(missing, 3e-9, 2));
}

// A pump of 40 uA beyond 20 ps and 160 uA within it, as a table on the packet bench's offsets.
namespace {

std::vector<double> packet_offsets() {
    return {-300e-12, -150e-12, -80e-12, -40e-12, -20e-12, -10e-12, 0, 10e-12, 20e-12, 40e-12, 80e-12, 150e-12, 300e-12};
}

double steep_charge(double offset, double plus_far, double minus_far) {
    const double knee = 20e-12, near = 160e-6;
    if (std::fabs(offset) <= knee) return near * offset;
    double far = offset > 0 ? plus_far : minus_far;
    return (offset > 0 ? 1 : -1) * near * knee + far * (offset - (offset > 0 ? knee : -knee));
}

}  // namespace

TEST(blocks_charge_gain_near_lock_against_far) {
    auto offsets = packet_offsets();
    std::vector<double> charges;
    for (double o : offsets) charges.push_back(steep_charge(o, 40e-6, 40e-6));
    ChargeGain gain = charge_gain(offsets, charges);
    CHECK_NEAR(gain.near, 160e-6, 1e-9);
    CHECK_NEAR(gain.far, 40e-6, 1e-9);
    CHECK_NEAR(gain.ratio, 4.0, 1e-4);
}

TEST(blocks_charge_gain_takes_the_smaller_far_slope_in_either_order) {
    auto offsets = packet_offsets();
    std::vector<double> plus_low, minus_low;
    for (double o : offsets) {
        plus_low.push_back(steep_charge(o, 32e-6, 40e-6));
        minus_low.push_back(steep_charge(o, 40e-6, 32e-6));
    }
    CHECK_NEAR(charge_gain(offsets, plus_low).far, 32e-6, 1e-9);
    CHECK_NEAR(charge_gain(offsets, minus_low).far, 32e-6, 1e-9);
    CHECK_NEAR(charge_gain(offsets, minus_low).ratio, 5.0, 1e-4);
}

TEST(blocks_charge_gain_refuses_bad_tables) {
    auto offsets = packet_offsets();
    std::vector<double> charges;
    for (double o : offsets) charges.push_back(steep_charge(o, 40e-6, 40e-6));

    std::vector<double> short_offsets(offsets.begin() + 1, offsets.end()), short_charges(charges.begin() + 1, charges.end());
    CHECK_THROWS(charge_gain(short_offsets, short_charges));

    auto swapped = offsets;
    std::swap(swapped[5], swapped[7]);
    CHECK_THROWS(charge_gain(swapped, charges));

    std::vector<double> falling;
    for (double q : charges) falling.push_back(-q);
    CHECK_THROWS(charge_gain(offsets, falling));

    charges.pop_back();
    CHECK_THROWS(charge_gain(offsets, charges));
}
