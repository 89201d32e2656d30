// Stage 6: V/I converter, signed currents into vctrl from the measured tables
#pragma once

#include <array>
#include <cmath>

#include "params.h"
#include "phase_detector.h"
#include "table.h"

class ChargePump {
public:
    explicit ChargePump(const Params& p)
        : fll_up_(p.vi_vctrl, p.vi_fll_up), fll_dn_(p.vi_vctrl, p.vi_fll_dn), leak_(p.vi_vctrl, p.vi_leak)
    {
        for (int k = 0; k < 4; ++k) {
            up_[k] = Table(p.vi_vctrl, p.vi_up[k]);
            dn_[k] = Table(p.vi_vctrl, p.vi_dn[k]);
        }
    }

    double current(const PhaseDetectorOutputs& pd, bool fll_up, bool fll_dn, double vctrl) const
    {
        Table::Point at = leak_.point(vctrl);
        double sum = leak_.at(at);
        for (int k = 0; k < 4; ++k) {
            if (pd.up[k])
                sum += up_[k].at(at);
            if (pd.dn[k])
                sum += dn_[k].at(at);
        }
        if (fll_up)
            sum += fll_up_.at(at);
        if (fll_dn)
            sum += fll_dn_.at(at);
        return sum;
    }

    // mean magnitude of the eight PD units at vctrl
    double unit_current(double vctrl) const
    {
        double sum = 0;
        for (int k = 0; k < 4; ++k)
            sum += std::fabs(up_[k].at(vctrl)) + std::fabs(dn_[k].at(vctrl));
        return sum / 8;
    }

private:
    std::array<Table, 4> up_;
    std::array<Table, 4> dn_;
    Table fll_up_;
    Table fll_dn_;
    Table leak_;
};
