// Stage 11: the Verilated cdr_logic
#pragma once

#include <cstdint>
#include <memory>

class VerilatedContext;
class Vcdr_logic;

struct LogicOutputs {
    int band = 0;
    bool fll_up = false;
    bool fll_dn = false;
    bool pd_en = false;
    bool vctrl_rst = false;
    bool lock = false;
    bool cal_fail = false;
    uint32_t word = 0;
    bool word_valid = false;
    uint16_t reg_rdata = 0;
};

class Logic {
public:
    Logic();
    ~Logic();

    void set_reset(bool asserted);
    void set_sig_det(bool level);
    void set_register(bool write, int address, uint16_t data);
    void clk1g(bool level, uint16_t des_data);
    void ref_clk(bool level);

    LogicOutputs outputs() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vcdr_logic> top_;
};
