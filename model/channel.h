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
        size_t i = static_cast<size_t>(position);
        return step_[i] + (position - i) * (step_[i + 1] - step_[i]);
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
    };

    size_t first_after(double t) const;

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
    std::vector<double> step_;
    double step_final_ = 0;
    double settle_ = 0;
    double cursor_ = 0;

    std::vector<Sent> bits_;
    size_t head_ = 0;
    mutable size_t hint_ = 0;
    double baseline_ = 0;
    double correction_ = 0;
    double forgotten_level_ = 0;
};
