// Stages 2 and 3: the module's coupling capacitors, then channel, pads, termination and CTLE
// with its input high-pass
#pragma once

#include <vector>

#include "params.h"
#include "transmitter.h"

class Channel {
public:
    explicit Channel(const Params& params);

    void send(const Bit& bit);

    // CTLE output differential at t, from the bits sent so far.
    double output(double t) const;
    double slope(double t) const;

    // Delay from a bit's leading edge at the TX to the peak of its pulse.
    double cursor() const { return cursor_; }
    double settle() const { return settle_; }
    double step(double tau) const
    {
        double position = (tau - pulse_start_) * per_dt_;
        if (position <= 0)
            return 0;
        if (position >= last_)
            return step_final_;
        // a signed index converts to and from double in one instruction each
        long i = static_cast<long>(position);
        const StepSample& sample = step_[i];
        return sample.value + (position - i) * sample.rise;
    }
    double step_final() const { return step_final_; }

    // The bit whose eye holds instant t, or nullptr if it is not sent or already forgotten.
    const Bit* bit_at(double t) const;

    void forget_before(double t);

private:
    struct Sent {
        Bit bit;
        double baseline;
        double correction;
        // transitions sent before this bit, counted from the first bit
        size_t transitions_before;
    };

    // step(t) at one pulse sample, and its rise to the next
    struct StepSample {
        double value;
        double rise;
    };

    // a bit whose level differs from the one before it
    struct Transition {
        double edge;
        double change;
    };

    size_t walk(size_t& hint, double t) const;
    size_t first_after(double t) const;
    size_t first_settling(double t, size_t started) const;
    const Transition* transitions_from(size_t i) const;

    // bits still held, oldest first
    size_t size() const { return bits_.size() - head_; }
    const Sent& held(size_t i) const { return bits_[head_ + i]; }

    double pulse_start_;
    double pulse_dt_;
    double per_dt_;
    double last_;
    double ui_;
    double dc_gain_;
    double decay_;
    double offset_gain_;
    double offset_decay_;
    std::vector<StepSample> step_;
    double step_final_ = 0;
    double settle_ = 0;
    double cursor_ = 0;

    std::vector<Sent> bits_;
    size_t head_ = 0;
    mutable size_t hint_ = 0;
    mutable size_t settling_hint_ = 0;
    bool edges_rise_ = true;
    std::vector<Transition> transitions_;
    size_t transitions_forgotten_ = 0;
    double baseline_ = 0;
    double correction_ = 0;
    double forgotten_level_ = 0;
};
