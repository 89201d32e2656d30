// Stage 8: ring oscillator, frequency against band and vctrl
#pragma once

#include <array>

#include "params.h"
#include "table.h"

class Ring {
public:
    // scale multiplies every frequency; kvco_scale multiplies each band's slope about vdd/2
    Ring(const Params& p, double scale, double kvco_scale)
        : scale_(scale), kvco_scale_(kvco_scale), middle_(p.vdd / 2)
    {
        for (int band = 0; band < 8; ++band) {
            bands_[band] = Table(p.ring_vctrl, p.ring_f[band]);
            centres_[band] = bands_[band].at(middle_);
        }
    }

    double frequency(int band, double vctrl) const
    {
        double centre = centres_[band & 7];
        return scale_ * (centre + kvco_scale_ * (bands_[band & 7].at(vctrl) - centre));
    }

    // slope over +-10 mV, Hz/V
    double kvco(int band, double vctrl) const
    {
        const double h = 0.01;
        return (frequency(band, vctrl + h) - frequency(band, vctrl - h)) / (2 * h);
    }

private:
    std::array<Table, 8> bands_;
    std::array<double, 8> centres_{};
    double scale_;
    double kvco_scale_;
    double middle_;
};
