// Self-checking testbench of the logic, its loops closed through the model.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

#include "closed_loop.hpp"
#include "params.hpp"
#include "sweep.hpp"

using namespace grain;

namespace {

std::string cases_dir = "tests/cases";

struct Outcome {
    bool passed;
    std::string detail;
};

struct Case {
    std::string name;
    std::function<Outcome()> run;
    bool listed_miss;
};

LoopBlocks loop_blocks() { return loop_blocks_from(KeyFile::read(cases_dir + "/loop_blocks_tt.txt")); }
BandCurves curves(const std::string& name) { return read_band_table(cases_dir + "/bands_" + name + ".txt"); }

Oscillator ring_of(const BandCurves& c) {
    return [c](int band, double vcp, double) { return c.frequency(band, vcp); };
}

const double divider_delay = 1e-9;

int status(ClosedLoop& loop) { return loop.logic.read(reg_status); }
bool fault_cause(ClosedLoop& loop, int cause) { return ((status(loop) >> 4) & 3) == cause; }

std::string to_us(double t) {
    char text[40];
    std::snprintf(text, sizeof text, "%.1f us", t * 1e6);
    return text;
}

std::string describe(ClosedLoop& loop) {
    char text[200];
    std::snprintf(text, sizeof text, "t %.1f us, status 0x%02x, band %d, searches %d, vcp %.3f V, lock time %.2f us",
                  loop.loop.time() * 1e6, status(loop), loop.loop.controls().band, loop.searches,
                  loop.loop.state().vcp, loop.lock_time() * 1e6);
    return text;
}

// The search counts whole windows, so where two bands sit within a window's resolution of the
// target either may be kept; a margin of 2% in ln f asks for the searched band only where one band
// is clearly nearest.
const double clear_margin = 0.02;

// COLD START: locks with one search, in a band where vcp lies inside 0.3 to 0.9 V; where one band
// is clearly nearest the target at the preset, the search must keep it, which holds only if the
// search counts after vcp has reached the preset
Outcome cold_start(const std::string& curve_name, int ratio, bool check_band) {
    BandCurves c = curves(curve_name);
    LoopBlocks blocks = loop_blocks();
    ClosedLoop loop(blocks, ring_of(c), divider_delay);
    loop.start(ratio);
    bool locked = loop.run_until_locked(100e-6);
    bool done = locked && loop.searches == 1;
    if (done) {
        loop.run_until(loop.loop.time() + 5e-6);
        double v = loop.loop.state().vcp;
        done = loop.logic.locked() && v > 0.3 && v < 0.9 && !loop.logic.fault();
    }
    double margin;
    int searched = searched_band(c, blocks.preset.v, ratio, &margin);
    bool clear = margin >= clear_margin;
    if (done && (check_band || clear)) done = loop.loop.controls().band == searched;
    char text[80];
    std::snprintf(text, sizeof text, ", searched band %d%s", searched, clear ? "" : " (not clearly nearest)");
    return {done, describe(loop) + text};
}

// N outside 24..32: refused, the fault flag set, DIVIDER unchanged, no restart
Outcome refused(int ratio) {
    BandCurves c = curves("tt");
    ClosedLoop loop(loop_blocks(), ring_of(c), divider_delay);
    loop.start(32);
    loop.run_until_locked(100e-6);
    bool was_locked = loop.logic.locked();
    loop.logic.write(reg_divider, ratio);
    loop.run_until(loop.loop.time() + 100e-9);
    int divider = loop.logic.read(reg_divider) & 0x3f;
    bool ok = was_locked && loop.logic.fault() && fault_cause(loop, 1) && divider == 32 &&
              loop.loop.controls().ratio == 32 && loop.logic.locked() && loop.searches == 1;
    return {ok, describe(loop) + ", DIVIDER " + std::to_string(divider)};
}

// DIVIDER written while locked: STATUS reads busy alone (0x04) on the two reference cycles after
// the write, then the loop locks again at the new N
Outcome divider_write_while_locked(int ratio) {
    BandCurves c = curves("tt");
    Reference reference;
    ClosedLoop loop(loop_blocks(), ring_of(c), divider_delay, reference);
    loop.start(32);
    bool was_locked = loop.run_until_locked(100e-6) && status(loop) == 0x01;

    double edge = reference.edge_after(loop.loop.time());
    loop.logic.write(reg_divider, ratio);
    int after[2];
    for (int k = 0; k < 2; ++k) {
        loop.run_until(edge + (k + 0.25) * reference.period);
        after[k] = status(loop);
    }
    int divider = loop.logic.read(reg_divider) & 0x3f;
    bool again = loop.run_until_locked(loop.loop.time() + 100e-6);

    bool ok = was_locked && after[0] == 0x04 && after[1] == 0x04 && divider == ratio && again &&
              loop.loop.controls().ratio == ratio && loop.searches == 2;
    char text[120];
    std::snprintf(text, sizeof text, ", STATUS 0x%02x then 0x%02x after the write, DIVIDER %d", after[0], after[1],
                  divider);
    return {ok, describe(loop) + text};
}

// Curves whose kept band stops 0.1% short of N x 100 MHz: never locked, one more search, fault
Outcome short_band(double shortfall, bool expect_fault) {
    BandCurves c = curves("tt");
    LoopBlocks blocks = loop_blocks();
    int ratio = 32;
    double target = ratio * reference_hz;
    int band = searched_band(c, blocks.preset.v, ratio);
    double top = target * (1 - shortfall);
    c.band[band] = Curve({0.0, 0.3, blocks.preset.v, 0.9, 1.3},
                         {0.85 * target, 0.93 * target, top - 0.004 * target, top, top});
    ClosedLoop loop(blocks, ring_of(c), divider_delay);
    loop.start(ratio);
    bool ever_locked = false;
    while (loop.loop.time() < 160e-6) {
        loop.run_until(loop.loop.time() + 50e-9);
        ever_locked = ever_locked || loop.logic.locked();
    }
    bool ok = !ever_locked && (!expect_fault || (loop.logic.fault() && fault_cause(loop, 3) && loop.searches == 2));
    return {ok, describe(loop) + (ever_locked ? ", was called locked" : "")};
}

// A reference pause of 1 us: lost at once, locked again without a new search
Outcome reference_pause() {
    BandCurves c = curves("tt");
    Reference reference;
    reference.pauses.push_back({60e-6, 61e-6});
    ClosedLoop loop(loop_blocks(), ring_of(c), divider_delay, reference);
    loop.start(32);
    bool locked_before = loop.run_until_locked(59e-6);
    loop.run_until(59.9e-6);
    locked_before = locked_before && loop.logic.locked();
    loop.run_until(61.3e-6);
    bool lost = (status(loop) & 0x2) && !loop.logic.locked();
    bool again = loop.run_until_locked(120e-6);
    bool ok = locked_before && lost && again && loop.searches == 1;
    return {ok, describe(loop) + (lost ? ", lost seen" : ", lost not seen")};
}

// Review cases 19 and 24: lock at every N on one corner's curves at one temperature end, then
// the curves drift to the other end over 2 ms, slowly enough that the loop tracks them. Lock must
// hold with vcp inside 0.3 to 0.9 V and no second search. The worst N is reported.
Outcome temperature_drift(const std::string& corner, bool warming) {
    BandCurves from = curves(corner + (warming ? "_cold" : "_hot"));
    BandCurves to = curves(corner + (warming ? "_hot" : "_cold"));
    double ramp_start = 60e-6, ramp = 2e-3;
    Oscillator ring = [from, to, ramp_start, ramp](int band, double vcp, double t) {
        double a = std::clamp((t - ramp_start) / ramp, 0.0, 1.0);
        return (1 - a) * from.frequency(band, vcp) + a * to.frequency(band, vcp);
    };
    int failing = 0;
    std::string worst;
    double worst_margin = 1e9;
    for (int ratio = 24; ratio <= 32; ++ratio) {
        ClosedLoop loop(loop_blocks(), ring, divider_delay);
        loop.start(ratio);
        bool locked_before = loop.run_until_locked(ramp_start), held = locked_before;
        int kept = loop.loop.controls().band;
        double lo = loop.loop.state().vcp, hi = lo, lost_at = -1;
        while (held && loop.loop.time() < ramp_start + ramp + 5e-6) {
            loop.run_until(loop.loop.time() + 100e-9);
            if (!loop.logic.locked()) {
                held = false;
                lost_at = loop.loop.time();
                break;
            }
            lo = std::min(lo, loop.loop.state().vcp);
            hi = std::max(hi, loop.loop.state().vcp);
        }
        // after a loss, run on to the end of the drift to see the second search
        loop.run_until(ramp_start + ramp + 5e-6);

        if (!(held && lo > 0.3 && hi < 0.9 && loop.searches == 1)) ++failing;
        // worst first: no lock before the drift, then the earliest loss, then the least room
        double margin = held ? std::min(lo - 0.3, 0.9 - hi)
                             : locked_before ? -2 + (lost_at - ramp_start) / ramp : -3;
        if (margin < worst_margin) {
            worst_margin = margin;
            char text[240];
            if (!locked_before)
                std::snprintf(text, sizeof text, "worst N = %d: not locked before the drift, band %d, %d searches", ratio,
                              loop.loop.controls().band, loop.searches);
            else
                std::snprintf(text, sizeof text, "worst N = %d: band %d, vcp %.3f to %.3f V while locked%s, %d searches%s",
                              ratio, kept, lo, hi, lost_at >= 0 ? (", lost at " + to_us(lost_at)).c_str() : "",
                              loop.searches, loop.logic.locked() ? "" : ", not locked at the end");
            worst = text;
        }
    }
    return {failing == 0, std::to_string(failing) + " of 9 N fail, " + worst};
}

// The pump's charge zero moved to a known offset: the monitor reads it with its sign
Outcome monitor_reading(double offset) {
    BandCurves c = curves("tt");
    LoopBlocks blocks = loop_blocks();
    const Curve& packet = blocks.pump.packet;
    std::vector<double> x = packet.x();
    for (double& o : x) o += offset;
    blocks.pump.packet = Curve(x, packet.y());
    ClosedLoop loop(blocks, ring_of(c), divider_delay);
    loop.start(32);
    bool locked = loop.run_until_locked(100e-6);
    // one whole reading after lock
    loop.run_until(loop.loop.time() + 3e-6);
    int monitor = loop.logic.read(reg_monitor);
    int code = (monitor & 0x8) ? (monitor & 0xf) - 16 : (monitor & 0xf);
    double lsb = 10e-9 / 2048;
    double knee = 20e-12, inner = std::clamp(offset, -knee, knee);
    double gain = offset >= 0 ? blocks.pump.width_gain_plus : blocks.pump.width_gain_minus;
    double width = gain * inner + (offset - inner);
    int expected = std::clamp(int(std::floor(width / lsb)), -8, 7);
    bool ok = locked && (monitor & 0x10) && std::abs(code - expected) <= 1 && (code > 0) == (offset > 0);
    return {ok, describe(loop) + ", code " + std::to_string(code) + " expected " + std::to_string(expected)};
}

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1) cases_dir = argv[1];
    std::vector<Case> cases;
    try {
        // curves and blocks must read before any case runs
        for (const char* corner : {"tt", "slow", "fast"})
            for (const char* end : {"", "_cold", "_hot"}) curves(corner + std::string(end));
        loop_blocks();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    for (const char* corner : {"tt", "slow", "fast"})
        for (int ratio = 24; ratio <= 32; ++ratio)
            cases.push_back({std::string("cold_start_") + corner + "_n" + std::to_string(ratio),
                             [=] { return cold_start(corner, ratio, false); }, false});
    cases.push_back({"search_waits_for_preset_slow_n32", [] { return cold_start("slow", 32, true); }, false});
    cases.push_back({"end_band_fast_n25", [] { return cold_start("fast", 25, true); }, false});
    cases.push_back({"refused_n23", [] { return refused(23); }, false});
    cases.push_back({"refused_n33", [] { return refused(33); }, false});
    cases.push_back({"divider_write_while_locked_n30", [] { return divider_write_while_locked(30); }, false});
    cases.push_back({"calibration_fails_band_short", [] { return short_band(0.03, true); }, false});
    cases.push_back({"offset_0p1pct_never_locked", [] { return short_band(0.001, false); }, false});
    cases.push_back({"reference_pause_lost_and_recovered", [] { return reference_pause(); }, false});
    for (const char* corner : {"tt", "slow", "fast"}) {
        // listed miss: the ring slows about 20% from -40 to 125 C against +-12% of tuning
        cases.push_back({std::string("temperature_drift_") + corner + "_warming",
                         [=] { return temperature_drift(corner, true); }, true});
        // listed miss: the ring speeds up about 20% from 125 to -40 C against +-12% of tuning
        cases.push_back({std::string("temperature_drift_") + corner + "_cooling",
                         [=] { return temperature_drift(corner, false); }, true});
    }
    cases.push_back({"monitor_plus_10ps", [] { return monitor_reading(10e-12); }, false});
    cases.push_back({"monitor_minus_10ps", [] { return monitor_reading(-10e-12); }, false});

    int failures = 0, misses = 0;
    for (const auto& c : cases) {
        Outcome o;
        try {
            o = c.run();
        } catch (const std::exception& error) {
            o = {false, std::string("error: ") + error.what()};
        }
        const char* verdict = o.passed ? (c.listed_miss ? "PASS (listed miss now passes)" : "pass")
                                       : (c.listed_miss ? "LISTED MISS" : "FAIL");
        std::printf("%-40s %s  %s\n", c.name.c_str(), verdict, o.detail.c_str());
        if (!o.passed) ++(c.listed_miss ? misses : failures);
    }
    std::printf("cases = %zu\nlisted_misses = %d\nfailures = %d\n", cases.size(), misses, failures);
    return 0;
}
