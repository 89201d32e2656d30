// Stage 4: StrongARM sampler with offset, noise and regeneration
#pragma once

#include <cmath>

#include "random.h"

// Inputs at or above this level resolve in sampler_delay, which the characterisation takes
// at 200 mV; smaller ones take sampler_tau * ln(full_swing_input / |input|) longer.
constexpr double full_swing_input = 0.2;

struct Decision {
    bool value = false;
    double time = 0;
    bool undecided = false;
};

class Sampler {
public:
    Sampler() = default;
    Sampler(double offset, double noise, double tau, double delay)
        : offset_(offset), noise_(noise), tau_(tau), delay_(delay)
    {
    }

    // An input that has not resolved when the clock falls half a ring period after the
    // sampling instant leaves the latch to a coin toss, taken at that falling edge.
    Decision decide(double input, double instant, double clock_high, Random& noise, Random& toss)
    {
        double v = input + offset_;
        if (noise_ > 0)
            v += noise_ * noise.gaussian();
        last_input_ = v;

        double magnitude = std::fabs(v);
        double delay = delay_;
        if (magnitude < full_swing_input)
            delay += magnitude > 0 ? tau_ * std::log(full_swing_input / magnitude) : INFINITY;

        Decision decision;
        if (delay <= clock_high) {
            decision.value = v > 0;
            decision.time = instant + delay;
        } else {
            decision.value = toss.coin();
            decision.time = instant + clock_high;
            decision.undecided = true;
        }
        previous_ = output_;
        output_ = decision.value;
        changed_at_ = decision.time;
        return decision;
    }

    // The latch output at t, holding the earlier decision until the new one resolves.
    bool output_at(double t) const { return t >= changed_at_ ? output_ : previous_; }
    double last_input() const { return last_input_; }

private:
    double offset_ = 0;
    double noise_ = 0;
    double tau_ = 1e-12;
    double delay_ = 0;
    bool output_ = false;
    bool previous_ = false;
    double changed_at_ = 0;
    double last_input_ = 0;
};
