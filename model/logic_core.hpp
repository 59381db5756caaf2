// The Verilated SystemVerilog logic as the loop sees it.
#pragma once

#include <deque>
#include <memory>
#include <utility>

#include "loop.hpp"

class VerilatedContext;
class Vgrainlock_logic;

namespace grain {

enum Register { reg_ctrl = 0, reg_divider = 1, reg_band = 2, reg_status = 3, reg_monitor = 4 };

class VerilatedLogic : public Logic {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;

    void ref_edge(bool level) override;
    void fb_edge(bool level) override;
    void set_cmp_out(bool level) override;
    Controls controls() const override;

    // a register write, taken at the next rising reference edge
    void write(int address, int data) { writes_.push_back({address, data}); }
    int read(int address);
    bool writes_pending() const { return !writes_.empty(); }
    bool locked() const;
    bool fault() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vgrainlock_logic> top_;
    std::deque<std::pair<int, int>> writes_;
};

}  // namespace grain
