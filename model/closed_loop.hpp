// The loop closed around the Verilated logic, with what the benches read of it.
#pragma once

#include "logic_core.hpp"
#include "loop.hpp"

namespace grain {

class ClosedLoop {
public:
    ClosedLoop(const LoopBlocks& blocks, Oscillator oscillator, double divider_delay, Reference reference = {});

    // DIVIDER and CTRL with enable and start
    void start(int ratio);
    void run_until(double t) { loop.run_until(t); }
    // runs until the logic reports lock or fault, or until t_max; true when locked
    bool run_until_locked(double t_max);

    // from the last release of the preset until the offset stays within 50 ps; negative while it
    // has not settled
    double lock_time() const;

    VerilatedLogic logic;
    Loop loop;

    int searches = 0;             // rising edges of preset
    double release_time = -1;     // last falling edge of preset
    double last_large_offset = -1;  // end of the last cycle at or over 50 ps after the release
    double min_vcp_locked = 1e9, max_vcp_locked = -1e9;  // over cycles with the logic locked
    Cycle last_cycle{};
    long cycles = 0;
};

}  // namespace grain
