#include "loop_filter.h"

#include <algorithm>
#include <cmath>

namespace {

// phi(l, t) = (exp(l t) - 1) / l and psi(l, t) = (phi - t) / l, both finite at l = 0
void phi_psi(double lambda, double t, double* grow, double* phi, double* psi)
{
    double z = lambda * t;

    // The free filter's slow mode has lambda exactly 0, where the series below gives these.
    if (z == 0) {
        *grow = 1;
        *phi = t;
        *psi = t * t * 0.5;
        return;
    }
    if (std::fabs(z) < 1e-2) {
        double e = z * (1 + z / 2 + z * z / 6 + z * z * z / 24 + z * z * z * z / 120);
        *grow = 1 + e;
        *phi = t * (1 + z / 2 + z * z / 6 + z * z * z / 24 + z * z * z * z / 120);
        *psi = t * t * (0.5 + z / 6 + z * z / 24 + z * z * z / 120 + z * z * z * z / 720);
        return;
    }
    double e = std::expm1(z);
    *grow = 1 + e;
    *phi = t * e / z;
    *psi = t * t * (e - z) / (z * z);
}

}  // namespace

LoopFilter::LoopFilter(const Params& p, double c_scale)
    : r_(p.filter_r),
      c_(p.filter_c * c_scale),
      ripple_(p.filter_ripple),
      park_level_(p.filter_park),
      vdd_(p.vdd),
      park_rate_(1 / p.filter_park_tau)
{
    double a = 1 / (r_ * ripple_);
    double b = 1 / (r_ * c_);
    for (int parked = 0; parked < 2; ++parked) {
        double q = parked ? park_rate_ : 0;
        double m[2][2] = {{-a, a}, {b, -b - q}};
        double trace = -(a + b + q);
        double determinant = a * q;
        double root = std::sqrt(trace * trace - 4 * determinant);
        Modes& modes = parked ? parked_ : free_;
        modes.lambda[0] = (trace + root) / 2;
        modes.lambda[1] = (trace - root) / 2;
        for (int i = 0; i < 2; ++i) {
            double other = modes.lambda[1 - i];
            double gap = modes.lambda[i] - other;
            for (int r = 0; r < 2; ++r)
                for (int c = 0; c < 2; ++c)
                    modes.projector[i][r][c] = (m[r][c] - (r == c ? other : 0)) / gap;
        }
    }
}

void LoopFilter::set(double vctrl, double vcap)
{
    x_[0] = vctrl;
    x_[1] = vcap;
}

void LoopFilter::solve(double dt, double current, bool park, double state[2], double* integral) const
{
    const Modes& modes = park ? parked_ : free_;
    double u[2] = {current / ripple_, park ? park_rate_ * park_level_ : 0};
    double vctrl = 0;
    double vcap = 0;
    double sum = 0;
    for (int i = 0; i < 2; ++i) {
        double grow, phi, psi;
        phi_psi(modes.lambda[i], dt, &grow, &phi, &psi);
        const double* row = modes.projector[i][0];
        double px = row[0] * x_[0] + row[1] * x_[1];
        double pu = row[0] * u[0] + row[1] * u[1];
        sum += phi * px + psi * pu;
        if (state) {
            vctrl += grow * px + phi * pu;
            row = modes.projector[i][1];
            px = row[0] * x_[0] + row[1] * x_[1];
            pu = row[0] * u[0] + row[1] * u[1];
            vcap += grow * px + phi * pu;
        }
    }
    if (state) {
        state[0] = vctrl;
        state[1] = vcap;
    }
    *integral = sum;
}

double LoopFilter::advance(double dt, double current, bool park)
{
    if (dt <= 0)
        return x_[0];
    double state[2], integral;
    solve(dt, current, park, state, &integral);

    // the nodes can't leave the rails
    x_[0] = std::clamp(state[0], 0.0, vdd_);
    x_[1] = std::clamp(state[1], 0.0, vdd_);
    return std::clamp(integral / dt, 0.0, vdd_);
}

double LoopFilter::mean_vctrl(double dt, double current, bool park) const
{
    if (dt <= 0)
        return x_[0];
    double integral;
    solve(dt, current, park, nullptr, &integral);
    return std::clamp(integral / dt, 0.0, vdd_);
}
