// Stage 10: signal detector
#pragma once

#include <algorithm>
#include <array>
#include <vector>

// Half the peak-to-peak CTLE output over the last 16 bits, at each bit's cursor, against
// sigdet_threshold, with the measured assert and release delays.
//
// The transistor detector is AC coupled, rectified, filtered over about 1 ns and unclocked. Like
// its coupling, the rule ignores a shift that moves little within 16 bits, so a level reads as
// silent and data resuming on the coupling capacitors' shift assert it at once. The coupling's
// tail after the TX stops on a held level is in the measured release, the worse of the two idles.
class SignalDetector {
public:
    struct Edge {
        double time;
        bool level;
    };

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
            bool was = output_;
            output_ = output(t);
            if (output_ != was)
                edges_.push_back({since_ + delay(), output_});
            present_ = present;
            since_ = t;
        }
    }

    bool output(double t) const
    {
        if (present_ != output_ && t - since_ >= delay())
            return present_;
        return output_;
    }

    // the output's edges up to t
    std::vector<Edge> edges(double t) const
    {
        std::vector<Edge> all = edges_;
        if (output(t) != output_)
            all.push_back({since_ + delay(), present_});
        return all;
    }

private:
    double delay() const { return present_ ? assert_ : release_; }

    double threshold_;
    double assert_;
    double release_;
    std::array<double, 16> recent_{};
    size_t count_ = 0;
    bool present_ = false;
    bool output_ = false;
    double since_ = 0;
    std::vector<Edge> edges_;
};
