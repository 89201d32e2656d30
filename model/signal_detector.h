// Stage 10: signal detector, ideal until its transistor block exists
#pragma once

#include <algorithm>
#include <array>

// Half the peak-to-peak CTLE output over the last 16 bits, taken at each bit's cursor,
// against sigdet_threshold. A static level, held or decaying, has no swing and releases.
class SignalDetector {
public:
    SignalDetector(double threshold, double assert_delay, double release_delay)
        : threshold_(threshold), assert_(assert_delay), release_(release_delay)
    {
    }

    void observe(double t, double value)
    {
        recent_[count_++ % recent_.size()] = value;
        size_t filled = std::min(count_, recent_.size());
        auto [low, high] = std::minmax_element(recent_.begin(), recent_.begin() + filled);
        bool present = (*high - *low) / 2 > threshold_;
        if (present != present_) {
            output_ = output(t);
            present_ = present;
            since_ = t;
        }
    }

    bool output(double t) const
    {
        if (present_ != output_ && t - since_ >= (present_ ? assert_ : release_))
            return present_;
        return output_;
    }

private:
    double threshold_;
    double assert_;
    double release_;
    std::array<double, 16> recent_{};
    size_t count_ = 0;
    bool present_ = false;
    bool output_ = false;
    double since_ = 0;
};
