#include "logic_core.hpp"

#include "Vgrainlock_logic.h"
#include "verilated.h"

namespace grain {

VerilatedLogic::VerilatedLogic() : context_(new VerilatedContext), top_(new Vgrainlock_logic(context_.get())) {
    top_->ref_clk = 0;
    top_->fb = 0;
    top_->cmp_out = 0;
    top_->reg_write = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reset_n = 0;
    top_->eval();
    // the reset's release is synchronised inside, so a few reference edges follow it before
    // the loop's first
    for (int i = 0; i < 6; ++i) {
        if (i == 2) top_->reset_n = 1;
        top_->ref_clk = 1;
        top_->eval();
        top_->ref_clk = 0;
        top_->eval();
    }
}

VerilatedLogic::~VerilatedLogic() { top_->final(); }

void VerilatedLogic::ref_edge(bool level) {
    if (level && !writes_.empty()) {
        top_->reg_write = 1;
        top_->reg_addr = writes_.front().first;
        top_->reg_wdata = writes_.front().second;
        writes_.pop_front();
    }
    top_->ref_clk = level;
    top_->eval();
    if (level) {
        top_->reg_write = 0;
        top_->eval();
    }
}

void VerilatedLogic::fb_edge(bool level) {
    top_->fb = level;
    top_->eval();
}

void VerilatedLogic::set_cmp_out(bool level) {
    top_->cmp_out = level;
    top_->eval();
}

Controls VerilatedLogic::controls() const {
    Controls c;
    c.band = top_->b;
    c.ratio = 4 * top_->p + top_->s;
    c.preset = top_->preset;
    c.chop = top_->chop;
    c.int_en = top_->int_en;
    c.rst = top_->rst;
    c.dac_en = top_->dac_en;
    c.dac_side = top_->dac_side;
    c.cmp_clk = top_->cmp_clk;
    return c;
}

int VerilatedLogic::read(int address) {
    top_->reg_addr = address;
    top_->eval();
    return top_->reg_rdata;
}

bool VerilatedLogic::locked() const { return top_->locked; }
bool VerilatedLogic::fault() const { return top_->fault; }

}  // namespace grain
