// Stage 7: series R to vcap on C, ripple capacitor on vctrl, park switch on vcap
#pragma once

#include "params.h"

class LoopFilter {
public:
    LoopFilter(const Params& params, double c_scale);

    double vctrl() const { return x_[0]; }
    double vcap() const { return x_[1]; }
    void set(double vctrl, double vcap);

    // Exact over dt with a constant current into vctrl; park pulls vcap to filter_park.
    // Returns the mean of vctrl over dt.
    double advance(double dt, double current, bool park);
    double mean_vctrl(double dt, double current, bool park) const;

    double r() const { return r_; }
    double c() const { return c_; }

private:
    struct Modes {
        double lambda[2];
        double projector[2][2][2];
    };

    // x(t) = sum_i P_i (exp(l_i t) x0 + phi(l_i, t) u), and vctrl's integral with phi, psi.
    // Without state, only the integral.
    void solve(double dt, double current, bool park, double state[2], double* integral) const;

    double r_;
    double c_;
    double ripple_;
    double park_level_;
    double vdd_;
    Modes free_;
    Modes parked_;
    double park_rate_;
    double x_[2] = {0, 0};
};
