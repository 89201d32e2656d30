#include "channel.h"

#include <algorithm>
#include <cmath>

namespace {

double sample(const std::vector<double>& samples, double position)
{
    if (position < 0 || position > samples.size() - 1)
        return 0;
    size_t i = static_cast<size_t>(position);
    if (i + 1 >= samples.size())
        return samples.back();
    double share = position - i;
    return samples[i] + share * (samples[i + 1] - samples[i]);
}

}  // namespace

Channel::Channel(const Params& params)
    : pulse_start_(params.pulse_start),
      pulse_dt_(params.pulse_dt),
      per_dt_(1 / params.pulse_dt),
      last_(static_cast<double>(params.pulse.size() - 1)),
      ui_(params.ui),
      dc_gain_(params.dc_gain),
      decay_(std::exp(-params.ui / params.coupling_tau)),
      offset_gain_(params.offset_gain),
      offset_decay_(std::exp(-params.ui / params.offset_tau))
{
    // A transition is the step step(t) = sum over m >= 0 of pulse(t - m ui), so that bits
    // without jitter give exactly the sum over bits of level * pulse(t - t_bit).
    const std::vector<double>& pulse = params.pulse;
    std::vector<double> step(pulse.size());
    double per_ui = ui_ / pulse_dt_;
    for (size_t i = 0; i < pulse.size(); ++i) {
        double sum = 0;
        for (int m = 0; i - m * per_ui >= 0; ++m)
            sum += sample(pulse, i - m * per_ui);
        step[i] = sum;
    }
    step_.resize(step.size());
    for (size_t i = 0; i < step.size(); ++i)
        step_[i] = {step[i], i + 1 < step.size() ? step[i + 1] - step[i] : 0};
    settle_ = pulse_start_ + (pulse.size() - 1) * pulse_dt_;

    // Past the pulse, the step holds its mean over the last UI.
    size_t last_ui = std::max<size_t>(1, static_cast<size_t>(std::lround(per_ui)));
    size_t first = pulse.size() > last_ui ? pulse.size() - last_ui : 0;
    double sum = 0;
    for (size_t i = first; i < pulse.size(); ++i)
        sum += step[i];
    step_final_ = sum / (pulse.size() - first);

    size_t peak = std::max_element(pulse.begin(), pulse.end()) - pulse.begin();
    cursor_ = pulse_start_ + peak * pulse_dt_;
}

void Channel::send(const Bit& bit)
{
    // coupling capacitors: db/dt = (x - b) / coupling_tau, one bit at a time
    // input high-pass: offset_tau dc/dt = offset_gain u - c on the bit's low-frequency output u
    if (size()) {
        double previous = bits_.back().bit.level;
        double low = previous * step_final_ - dc_gain_ * baseline_;
        correction_ = offset_gain_ * low + (correction_ - offset_gain_ * low) * offset_decay_;
        baseline_ = previous + (baseline_ - previous) * decay_;
    }

    // output() sums the transitions alone, each with its change from the bit before
    double before = size() ? bits_.back().bit.level : forgotten_level_;
    if (size() && bit.edge < bits_.back().bit.edge)
        edges_rise_ = false;
    size_t transitions = transitions_forgotten_ + transitions_.size();
    bits_.push_back({bit, baseline_, correction_, transitions});
    double change = bit.level - before;
    if (change != 0)
        transitions_.push_back({bit.edge, change});
}

// Queries come nearly in time order, so a search walks from its last answer.
size_t Channel::walk(size_t& hint, double t) const
{
    size_t i = std::min(hint, size());
    while (i > 0 && held(i - 1).bit.edge > t)
        --i;
    while (i < size() && held(i).bit.edge <= t)
        ++i;
    hint = i;
    return i;
}

size_t Channel::first_after(double t) const
{
    return walk(hint_, t);
}

// The first bit still settling at t: the walk back from `started` over the bits whose edge is
// after t. While the edges rise, that is the first edge after t, found from the last answer.
size_t Channel::first_settling(double t, size_t started) const
{
    if (!edges_rise_) {
        size_t i = started;
        while (i > 0 && held(i - 1).bit.edge > t)
            --i;
        return i;
    }
    return std::min(walk(settling_hint_, t), started);
}

const Channel::Transition* Channel::transitions_from(size_t i) const
{
    size_t count = i < size() ? held(i).transitions_before : transitions_forgotten_ + transitions_.size();
    return transitions_.data() + (count - transitions_forgotten_);
}

double Channel::output(double t) const
{
    if (!size())
        return 0;
    size_t started = first_after(t - pulse_start_);
    size_t settled = first_settling(t - settle_, started);
    const Sent* bits = &bits_[head_];

    double previous = settled > 0 ? bits[settled - 1].bit.level : forgotten_level_;
    double sum = previous * step_final_;
    const Transition* last = transitions_from(started);
    for (const Transition* transition = transitions_from(settled); transition < last; ++transition)
        sum += transition->change * step(t - transition->edge);

    // The coupling capacitors' charge and the loop's correction as the bits now arriving left the TX
    const Sent& arriving = started > 0 ? bits[started - 1] : bits[0];
    return sum - dc_gain_ * arriving.baseline - arriving.correction;
}

double Channel::slope(double t) const
{
    const double h = 0.5e-12;
    return (output(t + h) - output(t - h)) / (2 * h);
}

const Bit* Channel::bit_at(double t) const
{
    size_t i = first_after(t - cursor_ + 0.5 * ui_);
    if (i == 0 || i == size())
        return nullptr;
    return &held(i - 1).bit;
}

void Channel::forget_before(double t)
{
    while (size() > 2 && held(1).bit.edge < t) {
        forgotten_level_ = held(0).bit.level;
        ++head_;
        if (hint_ > 0)
            --hint_;
        if (settling_hint_ > 0)
            --settling_hint_;
    }
    if (head_ > 4096) {
        size_t transitions = bits_[head_].transitions_before - transitions_forgotten_;
        transitions_.erase(transitions_.begin(), transitions_.begin() + transitions);
        transitions_forgotten_ += transitions;
        bits_.erase(bits_.begin(), bits_.begin() + head_);
        head_ = 0;
    }
}
