#include "link.h"

#include <algorithm>
#include <cmath>

Link::Link(const Params& params, const Scenario& scenario)
    : params_(params),
      scenario_(scenario),
      transmitter_(scenario.tx, params.ui, scenario.seed),
      channel_(params),
      noise_(scenario.seed, Stream::sampler_noise),
      toss_(scenario.seed, Stream::undecided_sampler),
      jitter_(scenario.seed, Stream::ring_jitter),
      pump_(params),
      filter_(params, scenario.c_scale),
      ring_(params, scenario.ring_scale, scenario.kvco_scale),
      detector_(params.sigdet_threshold, params.sigdet_assert, params.sigdet_release)
{
    for (int j = 0; j < 8; ++j) {
        double offset = scenario.offsets && j != scenario.zero_offset ? params.sampler_offset[j] : 0;
        double noise = scenario.noise ? params.sampler_noise : 0;
        samplers_[j] = Sampler(offset, noise, params.sampler_tau, params.sampler_delay);
    }
    double start = scenario.vcap >= 0 ? scenario.vcap : params.filter_park;
    filter_.set(start, start);

    if (scenario.logic) {
        logic_ = std::make_unique<Logic>();
        logic_->set_reset(true);
        events_.push_back({scenario.reset_release, Knob::reset_off});
        for (auto [at, width] : scenario.reset_pulses) {
            events_.push_back({at, Knob::reset_on});
            events_.push_back({at + width, Knob::reset_off});
        }
        if (scenario.ring_stop >= 0) {
            events_.push_back({scenario.ring_stop, Knob::ring_stop});
            if (scenario.ring_stop_for > 0)
                events_.push_back({scenario.ring_stop + scenario.ring_stop_for, Knob::ring_start});
        }
        if (scenario.ring_push >= 0) {
            events_.push_back({scenario.ring_push, Knob::ring_push});
            if (scenario.ring_push_for > 0)
                events_.push_back({scenario.ring_push + scenario.ring_push_for, Knob::ring_release});
        }

        // enable in bit 0, the band override in bits 1 to 4 and checker_lock in bit 5, written
        // once the register port is out of reset. Later enable writes keep checker_lock and clear the
        // override, as a host that leaves FAIL after a bad override does.
        uint16_t control = 1;
        if (scenario.band_override >= 0)
            control |= uint16_t(2 | scenario.band_override << 2);
        if (scenario.checker_lock)
            control |= 32;
        if (control != 1)
            write_register(scenario.reset_release + 50e-9, 0, control);
        for (auto [at, enable] : scenario.enable_writes)
            write_register(at, 0, uint16_t((control & 32) | (enable ? 1 : 0)));
        apply_logic();
    } else {
        band_ = scenario.band;
        running_ = false;
        events_.push_back({scenario.pd_enable_at, Knob::pd_enable});
        events_.push_back({scenario.first_phase0, Knob::ring_first_phase});
    }
    for (const JitterStep& step : scenario.tx.sj)
        sj_most_ = std::max(sj_most_, step.uipp);
    std::stable_sort(events_.begin(), events_.end(),
                     [](const Event& a, const Event& b) { return a.time < b.time; });
}

double Link::ring_frequency() const
{
    return running_ ? frequency(filter_.vctrl()) : 0;
}

// A pushed ring runs at its own frequency whatever vctrl and the band do.
double Link::frequency(double vctrl) const
{
    return pushed_ > 0 ? pushed_ : ring_.frequency(band_, vctrl);
}

// Bits from the newest bit sent to the first bit of a word delivered now, with the ring at the
// data rate: the supply's lead, the cursor, and ten ring cycles and a phase from the word's
// first data sample to word_valid.
double Link::word_lag() const
{
    double lead = 8 + sj_most_ + std::max(0.0, -params_.pulse_start) / params_.ui;
    return lead + channel_.cursor() / params_.ui + 4 * (10 + 1.0 / 8);
}

double Link::pump_current() const
{
    PhaseDetectorInputs inputs = pd_view_;
    inputs.enable = pd_en_;
    return pump_.current(phase_detector(inputs), fll_up_, fll_dn_, filter_.vctrl());
}

// Phases advance with the integral of f(band, vctrl(t)), and the filter gives vctrl's exact
// mean over a step. One correction of the step from that mean leaves an error far below a
// femtosecond, because vctrl moves a few millivolts at most within one phase.
double Link::time_to_phase(double current, double before) const
{
    if (remaining_ <= 0)
        return 0;
    double f = frequency(filter_.vctrl());
    if (f <= 0)
        return INFINITY;
    double dt = remaining_ / f;
    if (t_ + 0.95 * dt > before || pushed_ > 0)
        return dt;
    f = frequency(filter_.mean_vctrl(dt, current, park_));
    return f > 0 ? remaining_ / f : INFINITY;
}

void Link::advance(double dt, double current)
{
    if (dt <= 0)
        return;
    double mean = filter_.advance(dt, current, park_);
    if (running_)
        remaining_ -= frequency(mean) * dt;
    t_ += dt;
}

void Link::run(double t_end)
{
    const double half_reference = 0.5 / params_.ref_hz;
    stop_ = false;
    while (!stop_ && t_ < t_end) {
        double next = t_end;
        if (!changes_.empty())
            next = std::min(next, changes_.top().time);
        double reference = (reference_edges_ + 1) * half_reference;
        next = std::min(next, reference);
        if (next_event_ < events_.size())
            next = std::min(next, events_[next_event_].time);

        double current = pump_current();
        if (running_) {
            double dt = time_to_phase(current, next);
            if (t_ + dt <= next) {
                filter_.advance(dt, current, park_);
                t_ += dt;
                remaining_ = 0;
                phase_event();
                continue;
            }
        }
        next = std::max(next, t_);
        advance(next - t_, current);
        t_ = next;

        if (next_event_ < events_.size() && events_[next_event_].time <= t_)
            knob_event(events_[next_event_++]);
        else if (reference <= t_)
            reference_edge();
        else if (!changes_.empty() && changes_.top().time <= t_) {
            Change change = changes_.top();
            changes_.pop();
            unsigned& latched = change.sampler % 2 == 0 ? pd_view_.d : pd_view_.e;
            unsigned slice = 1u << change.sampler / 2;
            latched = change.value ? latched | slice : latched & ~slice;
        }
    }
}

void Link::phase_event()
{
    int j = phase_;
    supply(t_);
    double output = channel_.output(t_);
    double ring = frequency(filter_.vctrl());
    Decision decision = samplers_[j].decide(output, t_, 0.5 / ring, noise_, toss_);
    changes_.push({decision.time + params_.pd_delay, j, decision.value});

    if (j % 2 == 0 && on_data)
        on_data({4 * cycle_ + j / 2, t_, output, samplers_[j].last_input(), decision.value, decision.undecided});

    if (j == 5)
        deserialiser_.relatch(samplers_[0].output_at(t_), samplers_[2].output_at(t_));
    if (j == 1 && logic_) {
        deserialiser_.capture(cycle_ - 1, samplers_[4].output_at(t_), samplers_[6].output_at(t_));
        if (Deserialiser::clk1g_falls(cycle_))
            clock_logic(false);
        else if (Deserialiser::clk1g_rises(cycle_))
            clock_logic(true);
    }

    phase_ = (phase_ + 1) % 8;
    remaining_ = 0.125;
    if (phase_ == 0) {
        ++cycle_;
        if (scenario_.ring_jitter && params_.ring_jitter > 0)
            remaining_ = std::max(0.01, remaining_ + params_.ring_jitter * jitter_.gaussian() * ring);
    }
}

void Link::clock_logic(bool level)
{
    detect(t_);
    logic_->set_sig_det(detector_.output(t_));
    bool stuck = scenario_.stuck_at >= 0 && t_ >= scenario_.stuck_at;
    logic_->clk1g(level, stuck ? scenario_.stuck_word : deserialiser_.word());
    apply_logic();
    if (level && outputs_.word_valid && on_word)
        on_word(t_, outputs_.word);
}

void Link::reference_edge()
{
    ++reference_edges_;
    reference_level_ = !reference_level_;
    detect(t_);

    if (logic_) {
        if (!reference_level_) {
            // Register writes and reads change on the falling edge; each read address is held
            // for two rising edges, so a registered read port is covered too.
            if (port_writing_) {
                port_writing_ = false;
                port_held_ = 0;
                port_address_ = 2;
                logic_->set_register(false, port_address_, 0);
            } else if (!writes_.empty() && writes_.front().time <= t_) {
                port_writing_ = true;
                logic_->set_register(true, writes_.front().address, writes_.front().data);
                writes_.pop_front();
            } else {
                if (port_held_ >= 2) {
                    port_address_ = port_address_ == 2 ? 1 : 2;
                    port_held_ = 0;
                }
                logic_->set_register(false, port_address_, 0);
            }
        }
        logic_->set_sig_det(detector_.output(t_));
        logic_->ref_clk(reference_level_);
        apply_logic();
        if (reference_level_ && !port_writing_ && ++port_held_ == 2) {
            if (port_address_ == 2) {
                errors_ = outputs_.reg_rdata;
                errors_read_ = true;
            } else {
                status_ = outputs_.reg_rdata;
            }
        }
    }

    if (reference_level_ && on_reference && on_reference(t_))
        stop_ = true;

    double oldest = t_;
    if (!undetected_.empty())
        oldest = std::min(oldest, undetected_.front() + channel_.cursor());
    channel_.forget_before(oldest - channel_.settle() - (4 + sj_most_) * params_.ui);
}

void Link::knob_event(const Event& event)
{
    switch (event.knob) {
    case Knob::reset_on:
        logic_->set_reset(true);
        apply_logic();
        break;
    case Knob::reset_off:
        logic_->set_reset(false);
        apply_logic();
        break;
    case Knob::ring_stop:
        running_ = false;
        stopped_by_knob_ = true;
        break;
    case Knob::ring_start:
        restart_ring();
        break;
    case Knob::ring_push:
        // The ring's frequency at vcap, its mean through the proportional path's ripple, which
        // moves the frequency at vctrl by some tenths of a percent from one instant to the next.
        pushed_ = scenario_.ring_push_factor * ring_.frequency(band_, filter_.vcap());
        break;
    case Knob::ring_release:
        pushed_ = 0;
        break;
    case Knob::ring_first_phase:
        running_ = true;
        phase_ = 0;
        cycle_ = 0;
        remaining_ = 0;
        break;
    case Knob::pd_enable:
        pd_en_ = true;
        pd_enabled_at_ = t_;
        frequency_at_pd_enable_ = frequency(filter_.vctrl());
        break;
    }
}

void Link::restart_ring()
{
    if (running_ || !stopped_by_knob_)
        return;
    running_ = true;
    stopped_by_knob_ = false;
    restarted_at_ = t_;
}

void Link::apply_logic()
{
    LogicOutputs out = logic_->outputs();
    if (out.band != band_ || (out.vctrl_rst && !park_))
        restart_ring();
    if ((out.fll_up && !fll_up_) || (out.fll_dn && !fll_dn_))
        ++fll_pulses_;
    band_ = out.band;
    fll_up_ = out.fll_up;
    fll_dn_ = out.fll_dn;
    park_ = out.vctrl_rst;
    if (out.pd_en && !pd_en_) {
        pd_enabled_at_ = t_;
        frequency_at_pd_enable_ = ring_frequency();
    }
    if (!out.pd_en && pd_en_)
        ++pd_en_drops_;
    if (!out.lock && outputs_.lock)
        ++lock_drops_;
    pd_en_ = out.pd_en;
    outputs_ = out;
}

void Link::supply(double t)
{
    if (t <= supplied_to_)
        return;
    double ahead = t + (8 + sj_most_) * params_.ui + std::max(0.0, -params_.pulse_start);
    while (transmitter_.next_nominal_edge() <= ahead) {
        Bit bit = transmitter_.next();
        if (on_bit)
            on_bit(bit);
        channel_.send(bit);
        undetected_.push_back(bit.edge);
        if (bit.edge >= 0)
            bits_sent_ += 1;
    }
    supplied_to_ = t;
}

void Link::detect(double t)
{
    supply(t);
    double cursor = channel_.cursor();
    while (!undetected_.empty() && undetected_.front() + cursor <= t) {
        double at = undetected_.front() + cursor;
        detector_.observe(at, channel_.output(at));
        undetected_.pop_front();
    }
}

void Link::add_sj_step(const JitterStep& step)
{
    transmitter_.add_sj_step(step);
    sj_most_ = std::max(sj_most_, step.uipp);
}

void Link::write_register(double at, int address, uint16_t data)
{
    auto later = std::upper_bound(writes_.begin(), writes_.end(), at,
                                  [](double time, const Write& write) { return time < write.time; });
    writes_.insert(later, {at, address, data});
}
