#include "logic.h"

#include "Vcdr_logic.h"
#include "verilated.h"

Logic::Logic() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vcdr_logic>(context_.get());
    top_->clk1g = 0;
    top_->ref_clk = 0;
    top_->rst_n = 0;
    top_->des_data = 0;
    top_->sig_det = 0;
    top_->reg_write = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->eval();
}

Logic::~Logic()
{
    top_->final();
}

void Logic::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
    top_->eval();
}

void Logic::set_sig_det(bool level)
{
    top_->sig_det = level;
}

void Logic::set_register(bool write, int address, uint16_t data)
{
    top_->reg_write = write;
    top_->reg_addr = address & 7;
    top_->reg_wdata = data;
}

void Logic::clk1g(bool level, uint16_t des_data)
{
    if (!level)
        top_->des_data = des_data;
    top_->clk1g = level;
    top_->eval();
}

void Logic::ref_clk(bool level)
{
    top_->ref_clk = level;
    top_->eval();
}

LogicOutputs Logic::outputs() const
{
    LogicOutputs out;
    out.band = top_->band & 7;
    out.fll_up = top_->fll_up;
    out.fll_dn = top_->fll_dn;
    out.pd_en = top_->pd_en;
    out.vctrl_rst = top_->vctrl_rst;
    out.lock = top_->lock;
    out.cal_fail = top_->cal_fail;
    out.word = top_->word;
    out.word_valid = top_->word_valid;
    out.reg_rdata = top_->reg_rdata;
    return out;
}
