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
            sum += chosen(pd.up >> k & 1, up_[k].at(at));
            sum += chosen(pd.dn >> k & 1, dn_[k].at(at));
        }
        sum += chosen(fll_up, fll_up_.at(at));
        sum += chosen(fll_dn, fll_dn_.at(at));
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
    // The PD's outputs follow the data, so a branch on them is often mispredicted. We add -0.0
    // for a unit that is off instead, which leaves any sum exactly as it was.
    static double chosen(unsigned on, double current)
    {
        const double choices[2] = {-0.0, current};
        return choices[on];
    }

    std::array<Table, 4> up_;
    std::array<Table, 4> dn_;
    Table fll_up_;
    Table fll_dn_;
    Table leak_;
};
