#include "closed_loop.hpp"

#include <algorithm>
#include <cmath>

namespace grain {

ClosedLoop::ClosedLoop(const LoopBlocks& blocks, Oscillator oscillator, double divider_delay, Reference reference)
    : loop(blocks, std::move(oscillator), divider_delay, std::move(reference)) {
    loop.set_state({0, 0});
    loop.on_preset = [this](double t, bool preset) {
        if (preset) {
            ++searches;
        } else {
            release_time = t;
            last_large_offset = -1;
        }
    };
    loop.on_cycle = [this](const Cycle& c) {
        ++cycles;
        last_cycle = c;
        if (std::fabs(c.offset) >= 50e-12) last_large_offset = std::max(c.ref_time, c.fb_time);
        if (logic.locked()) {
            min_vcp_locked = std::min(min_vcp_locked, c.vcp);
            max_vcp_locked = std::max(max_vcp_locked, c.vcp);
        }
    };
    loop.attach(&logic);
}

void ClosedLoop::start(int ratio) {
    logic.write(reg_divider, ratio);
    logic.write(reg_ctrl, 0x3);
}

bool ClosedLoop::run_until_locked(double t_max) {
    while (loop.time() < t_max) {
        loop.run_until(std::min(t_max, loop.time() + 100e-9));
        if (logic.locked()) return true;
        if (logic.fault() && !logic.writes_pending()) return false;
    }
    return logic.locked();
}

double ClosedLoop::lock_time() const {
    if (release_time < 0) return -1;
    if (last_large_offset < release_time) return 0;
    return last_large_offset - release_time;
}

}  // namespace grain
