#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <random>
#include <string>
#include <vector>
#include <unistd.h>

#include "../../meas/blocks.hpp"
#include "../../meas/command.hpp"
#include "../../meas/control.hpp"
#include "../../meas/wave.hpp"
#include "check.hpp"

using namespace grain;

namespace {

const double pi = 3.14159265358979;

// A ring that starts 5% slow and settles in 1 ns, and whose frequency follows a chain of one or
// two poles after a step of df at step_time.
struct Ring {
    double f0 = 3e9;
    double df = 15e6;
    double step_time = 3e-9;
    double tau1 = 4e-9;
    double tau2 = 0;  // none
};

// integral of the normalised step response over x after the step
double step_integral(const Ring& ring, double x) {
    if (x <= 0) return 0;
    const double a = ring.tau1, b = ring.tau2;
    if (b == 0) return x - a * (1 - std::exp(-x / a));
    return x - (a + b) + (a * a * std::exp(-x / a) - b * b * std::exp(-x / b)) / (a - b);
}

double cycles(const Ring& ring, double t, bool stepped) {
    double base = ring.f0 * (t - 0.05e-9 * (1 - std::exp(-t / 1e-9)));
    return base + (stepped ? ring.df * step_integral(ring, t - ring.step_time) : 0);
}

std::vector<double> crossing_times(const Ring& ring, bool stepped, double stop) {
    std::vector<double> times;
    double t = 0;
    for (int k = 0;; ++k) {
        const double target = k + 0.25;
        t += 1 / ring.f0;
        for (int i = 0; i < 30; ++i) {
            const double h = 1e-13;
            const double slope = (cycles(ring, t + h, stepped) - cycles(ring, t - h, stepped)) / (2 * h);
            t -= (cycles(ring, t, stepped) - target) / slope;
        }
        if (t > stop) return times;
        times.push_back(t);
    }
}

ControlFit fit_ring(const Ring& ring, double span) {
    const double stop = ring.step_time + span;
    Ring still = ring;
    return fit_control_step(excess_phase(crossing_times(still, false, stop), crossing_times(ring, true, stop), ring.step_time));
}

// SYNTHETIC RUN FILES
void write_runs(const std::string& dir, int band, const Ring& ring, double stop, double vcp_step) {
    for (bool stepped : {false, true}) {
        std::ofstream out(dir + "/control_b" + std::to_string(band) + (stepped ? "_step.txt" : "_still.txt"));
        out << "time v(ring_p) v(ring_n) v(vcp) v(ictl)\n";
        for (double t = 0; t <= stop + 1e-15; t += 4e-12) {
            const double s = 0.2 * std::sin(2 * pi * cycles(ring, t, stepped));
            double vcp = 0.6;
            // the 20 ps edge is centred on the ring's step
            if (stepped) vcp += vcp_step * std::min(1.0, std::max(0.0, (t - ring.step_time + 10e-12) / 20e-12));
            out << t << ' ' << 1.8 + s << ' ' << 1.8 - s << ' ' << vcp << ' ' << 0.55 << '\n';
        }
    }
}

void write_curves(const std::string& dir, double slope_b0, double slope_b4, double slope_b7) {
    std::ofstream out(dir + "/band_curves.txt");
    out << "band_vcp_v 0.3 0.6 0.9\n";
    for (int band = 0; band <= 7; ++band) {
        double slope = band == 0 ? slope_b0 : band == 4 ? slope_b4 : band == 7 ? slope_b7 : 1e9;
        double f = 2e9 + 0.3e9 * band;
        out << "band_hz_" << band << ' ' << f - 0.3 * slope << ' ' << f << ' ' << f + 0.3 * slope << '\n';
    }
}

std::string scratch_folder() {
    char name[] = "/tmp/control_test_XXXXXX";
    if (!mkdtemp(name)) throw std::runtime_error("no scratch folder");
    return name;
}

int run_in(const std::string& dir, const std::string& name, const std::vector<std::string>& args) {
    const char* before = std::getenv("SIGNOFF_DIR");
    std::string saved = before ? before : "";
    setenv("SIGNOFF_DIR", dir.c_str(), 1);
    auto restore = [&] { before ? setenv("SIGNOFF_DIR", saved.c_str(), 1) : unsetenv("SIGNOFF_DIR"); };
    try {
        int status = commands()[name](args);
        restore();
        return status;
    } catch (...) {
        restore();
        throw;
    }
}

void remove_folder(const std::string& dir) {
    for (const char* name : {"band_curves.txt", "control_pole.txt"}) std::remove((dir + "/" + name).c_str());
    for (int band : {0, 4, 7})
        for (const char* kind : {"_still.txt", "_step.txt"})
            std::remove((dir + "/control_b" + std::to_string(band) + kind).c_str());
    rmdir(dir.c_str());
}

}  // namespace

// ASYMPTOTE

TEST(control_one_pole_tau_and_twice_it) {
    Ring ring;
    ControlFit fit = fit_ring(ring, 60e-9);
    CHECK_NEAR(fit.tau, 4e-9, 0.08e-9);
    CHECK_NEAR(fit.df, 15e6, 0.15e6);
    CHECK_NEAR(fit.peak_ratio, 1, 0.02);
    check_control_fit(fit, 15e6);

    ring.tau1 = 8e-9;
    fit = fit_ring(ring, 100e-9);
    CHECK_NEAR(fit.tau, 8e-9, 0.16e-9);
    check_control_fit(fit, 15e6);
}

TEST(control_two_pole_chain_sums_its_time_constants) {
    Ring ring;
    ring.tau1 = 3e-9;
    ring.tau2 = 1e-9;
    ControlFit fit = fit_ring(ring, 60e-9);
    CHECK_NEAR(fit.tau, 4e-9, 0.08e-9);
    check_control_fit(fit, 15e6);
}

TEST(control_wrong_sign_or_size_fails) {
    Ring ring;
    ring.df = -15e6;
    ControlFit fit = fit_ring(ring, 60e-9);
    CHECK_NEAR(fit.tau, 4e-9, 0.08e-9);
    CHECK_THROWS(check_control_fit(fit, 15e6));
    check_control_fit(fit, -15e6);

    ring.df = 40e6;
    fit = fit_ring(ring, 60e-9);
    CHECK_THROWS(check_control_fit(fit, 15e6));
    CHECK_THROWS(check_control_fit(fit, 85e6));
    check_control_fit(fit, 25e6);
}

TEST(control_short_record_fails) {
    Ring ring;
    ControlFit fit = fit_ring(ring, 12e-9);
    CHECK(fit.tau < 3.5e-9);  // the unsettled fit reads short
    CHECK_THROWS(check_control_fit(fit, 15e6));
    fit = fit_ring(ring, 20e-9);
    CHECK_THROWS(check_control_fit(fit, 15e6));
}

TEST(control_ragged_excess_phase_fails) {
    Ring ring;
    const double stop = ring.step_time + 60e-9;
    auto still = crossing_times(ring, false, stop);
    auto stepped = crossing_times(ring, true, stop);
    std::mt19937 random(7);
    std::normal_distribution<double> jitter(0, 3e-12);
    for (auto& t : stepped)
        if (t > ring.step_time + 1e-9) t += jitter(random);
    ControlFit fit = fit_control_step(excess_phase(still, stepped, ring.step_time));
    CHECK(fit.residual > 0.25e-9);
    CHECK_THROWS(check_control_fit(fit, 15e6));
}

TEST(control_runs_must_agree_before_the_step) {
    Ring ring;
    const double stop = ring.step_time + 30e-9;
    auto still = crossing_times(ring, false, stop);
    auto stepped = crossing_times(ring, true, stop);
    CHECK(excess_phase(still, stepped, ring.step_time).time.size() > 50);
    auto moved = stepped;
    moved[4] += 1e-12;
    CHECK_THROWS(excess_phase(still, moved, ring.step_time));
    auto missing = stepped;
    missing.erase(missing.begin() + 2);
    CHECK_THROWS(excess_phase(still, missing, ring.step_time));
    CHECK_THROWS(excess_phase(still, stepped, 0.5e-9));  // before the ring has crossed three times
}

// VCP STEP

TEST(control_vcp_step_time_and_size) {
    std::vector<double> t, still, up, down;
    for (int k = 0; k <= 4000; ++k) {
        double time = k * 5e-12, edge = std::min(1.0, std::max(0.0, (time - 3e-9) / 20e-12));
        t.push_back(time);
        still.push_back(0.6);
        up.push_back(0.6 + 0.01 * edge);
        down.push_back(0.6 - 0.01 * edge);
    }
    VcpStep step = vcp_step(t, still, t, up);
    CHECK_NEAR(step.size, 0.01, 1e-6);
    CHECK_NEAR(step.time, 3.01e-9, 0.5e-12);
    step = vcp_step(t, still, t, down);
    CHECK_NEAR(step.size, -0.01, 1e-6);
    CHECK_NEAR(step.time, 3.01e-9, 0.5e-12);

    CHECK_THROWS(vcp_step(t, up, t, up));  // no step
    auto moving = still;
    for (size_t k = 0; k < moving.size(); ++k) moving[k] += 2e-3 * k / moving.size();
    CHECK_THROWS(vcp_step(t, moving, t, up));
}

// COMMAND

TEST(control_command_takes_the_slowest_band) {
    std::string dir = scratch_folder();
    Ring fast, slow;
    fast.tau1 = 2e-9;
    slow.tau1 = 5e-9;
    slow.tau2 = 1e-9;
    write_runs(dir, 0, fast, 63e-9, 0.01);
    write_runs(dir, 4, slow, 63e-9, 0.01);
    write_runs(dir, 7, fast, 63e-9, 0.01);
    write_curves(dir, 1.5e9, 1.5e9, 1.5e9);
    CHECK(run_in(dir, "control-pole", {"0", "4", "7"}) == 0);
    ParameterSet part = read_parameters(dir + "/control_pole.txt", control_keys());
    CHECK_NEAR(part.one("control_pole_hz"), 1 / (2 * pi * 6e-9), 0.5e6);
    CHECK(part.comments.size() == 3);

    // a band curve that tunes the other way
    write_curves(dir, 1.5e9, -1.5e9, 1.5e9);
    CHECK_THROWS(run_in(dir, "control-pole", {"0", "4", "7"}));
    write_curves(dir, 1.5e9, 1.5e9, 1.5e9);
    CHECK_THROWS(run_in(dir, "control-pole", {"9"}));
    remove_folder(dir);
}

TEST(control_short_record_asks_for_a_longer_one) {
    Ring ring;
    ControlFit fit = fit_ring(ring, 20e-9);
    CHECK_NEAR(record_needed(fit), 2 * fit.span, 1e-15);
    fit = fit_ring(ring, 12e-9);
    CHECK(record_needed(fit) >= 2 * fit.span);
    fit = fit_ring(ring, 60e-9);
    CHECK(record_needed(fit) == fit.span);
    ring.tau1 = 60e-9;
    fit = fit_ring(ring, 200e-9);
    CHECK_NEAR(record_needed(fit), 320e-9, 1e-12);
    fit = fit_ring(ring, 330e-9);
    CHECK(record_needed(fit) == fit.span);  // no further than 320 ns
}

TEST(control_command_fails_on_a_short_record) {
    std::string dir = scratch_folder();
    Ring ring;
    write_runs(dir, 4, ring, 23e-9, 0.01);
    write_curves(dir, 1.5e9, 1.5e9, 1.5e9);
    CHECK(run_in(dir, "control-span", {"4"}) == 0);
    CHECK_THROWS(run_in(dir, "control-pole", {"4"}));
    remove_folder(dir);
}

TEST(control_missing_or_garbled_runs_fail) {
    std::string dir = scratch_folder();
    Ring ring;
    write_curves(dir, 1.5e9, 1.5e9, 1.5e9);
    CHECK_THROWS(run_in(dir, "control-pole", {"4"}));
    write_runs(dir, 4, ring, 43e-9, 0.01);
    std::remove((dir + "/control_b4_still.txt").c_str());
    CHECK_THROWS(run_in(dir, "control-pole", {"4"}));
    CHECK_THROWS(run_in(dir, "control-span", {"4"}));

    write_runs(dir, 4, ring, 43e-9, 0.01);
    {
        std::ofstream out(dir + "/control_b4_step.txt", std::ios::app);
        out << "4.4e-08 1.8 1.8 0.61 x\n";
    }
    CHECK_THROWS(run_in(dir, "control-pole", {"4"}));

    write_runs(dir, 4, ring, 43e-9, 0.01);
    std::remove((dir + "/band_curves.txt").c_str());
    CHECK_THROWS(run_in(dir, "control-pole", {"4"}));
    remove_folder(dir);
}
