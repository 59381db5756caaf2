#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

#include "../meas/wave.hpp"
#include "params.hpp"
#include "step.hpp"
#include "sweep.hpp"

namespace {

int usage() {
    std::fprintf(stderr,
                 "usage: loop_model sweep BLOCKS NOISE [POINTS]\n"
                 "       loop_model margin BLOCKS\n"
                 "       loop_model point BLOCKS F_HZ   (F_HZ a whole multiple of 100 MHz)\n"
                 "       loop_model step LOOP_BLOCKS SETTLE TARGET_HZ KVCO CURVATURE VLOCK VDD SPUR_DBC [TRACE]\n");
    return 2;
}

int sweep(const std::vector<std::string>& args) {
    if (args.size() < 2 || args.size() > 3) return usage();
    grain::Blocks blocks = grain::blocks_from(grain::KeyFile::read(args[0]));
    grain::NoiseSources noise = grain::noise_from(grain::KeyFile::read(args[1]));
    grain::ModelFigures figures = grain::model_figures(blocks, noise, true);
    if (args.size() == 3) grain::write_points(figures, args[2]);

    double lock_time = 0;
    for (double t : figures.lock_time_us) lock_time = std::max(lock_time, t);
    grain::print_figure("bw_min_mhz", figures.bw_min_mhz);
    grain::print_figure("bw_max_mhz", figures.bw_max_mhz);
    grain::print_figure("pm_min_deg", figures.pm_min_deg);
    grain::print_figure("jitter_rms_ps", figures.jitter_rms_ps);
    grain::print_figure("lock_time_us", lock_time);
    grain::print_figure("cold_starts_unlocked", figures.unlocked);
    grain::print_figure("band_room_pct", figures.band_room_pct);
    grain::print_figure("operating_points", double(figures.points.size()));
    return 0;
}

// bandwidth and phase margin alone, over every band and N that locks
int margin(const std::vector<std::string>& args) {
    if (args.size() != 1) return usage();
    grain::LoopMargins margins = grain::loop_margins(grain::blocks_from(grain::KeyFile::read(args[0])));
    grain::print_figure("bw_min_mhz", margins.bw_min_mhz);
    grain::print_figure("bw_max_mhz", margins.bw_max_mhz);
    grain::print_figure("pm_min_deg", margins.pm_min_deg);
    grain::print_figure("operating_points", double(margins.points.size()));
    return 0;
}

// band and vcp where the ring makes f_hz, in the band the search keeps
int point(const std::vector<std::string>& args) {
    if (args.size() != 2) return usage();
    grain::Blocks blocks = grain::blocks_from(grain::KeyFile::read(args[0]));
    double target = grain::parse_number(args[1]), vcp = 0;
    int band;
    if (!grain::kept_point(blocks.curves, blocks.loop.preset.v, int(std::lround(target / grain::reference_hz)), band, vcp))
        throw std::runtime_error("no band makes " + args[1] + " Hz");
    std::printf("%d %.4f\n", band, vcp);
    return 0;
}

int step(const std::vector<std::string>& args) {
    if (args.size() < 8 || args.size() > 9) return usage();
    grain::LoopBlocks loop = grain::loop_blocks_from(grain::KeyFile::read(args[0]));
    grain::Table settle = grain::read_table(args[1]);
    grain::SettleFit fit;
    fit.target = grain::parse_number(args[2]);
    fit.kvco = grain::parse_number(args[3]);
    fit.curvature = grain::parse_number(args[4]);
    fit.vlock = grain::parse_number(args[5]);
    double vdd = grain::parse_number(args[6]);
    double transistor_spur = grain::parse_number(args[7]);

    grain::StepFigures figures = grain::compare_step(loop, settle, fit, vdd);
    if (args.size() == 9) {
        std::ofstream out(args[8]);
        if (!out) throw std::runtime_error("cannot write " + args[8]);
        out << "time transistor_dev model_dev\n";
        for (size_t i = 0; i < figures.sample_times.size(); ++i)
            out << figures.sample_times[i] << ' ' << figures.transistor_deviation[i] << ' '
                << figures.model_deviation[i] << '\n';
    }
    grain::print_figure("step_error_pct", figures.step_error_pct);
    grain::print_figure("step_peak_mv", 1e3 * figures.peak_deviation_v);
    grain::print_figure("model_offset_ps", figures.model_offset_ps);
    grain::print_figure("model_spur_dbc", figures.model_spur_dbc);
    grain::print_figure("spur_model_error_db", std::fabs(figures.model_spur_dbc - transistor_spur));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    std::string command = argv[1];
    std::vector<std::string> args(argv + 2, argv + argc);
    try {
        if (command == "sweep") return sweep(args);
        if (command == "step") return step(args);
        if (command == "point") return point(args);
        if (command == "margin") return margin(args);
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_model %s: %s\n", command.c_str(), error.what());
        return 1;
    }
}
