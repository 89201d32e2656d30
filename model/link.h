// The link: every stage in signal-path order, advanced from event to event
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <vector>

#include "channel.h"
#include "charge_pump.h"
#include "deserialiser.h"
#include "logic.h"
#include "loop_filter.h"
#include "params.h"
#include "phase_detector.h"
#include "random.h"
#include "ring.h"
#include "sampler.h"
#include "signal_detector.h"
#include "transmitter.h"

struct Scenario {
    uint64_t seed = 1;
    TransmitterSettings tx;
    bool offsets = true;
    bool noise = true;
    bool ring_jitter = true;
    int zero_offset = -1;
    double ring_scale = 1;
    double kvco_scale = 1;
    double c_scale = 1;
    double vcap = -1;

    // with the logic in control
    bool logic = true;
    double reset_release = 100e-9;
    std::vector<std::pair<double, double>> reset_pulses;
    std::vector<std::pair<double, bool>> enable_writes;
    int band_override = -1;
    bool checker_lock = false;
    double ring_stop = -1;
    double ring_stop_for = 0;
    double ring_push = -1;
    double ring_push_factor = 1;
    double ring_push_for = 0;
    double stuck_at = -1;
    uint16_t stuck_word = 0;

    // without it
    int band = 0;
    double pd_enable_at = 0;
    double first_phase0 = 0;
};

struct DataSample {
    long index;
    double time;
    double output;
    double input;
    bool value;
    bool undecided;
};

class Link {
public:
    Link(const Params& params, const Scenario& scenario);

    // Runs until t_end or until on_reference returns true at a reference rising edge.
    void run(double t_end);

    std::function<void(const DataSample&)> on_data;
    std::function<bool(double)> on_reference;
    std::function<void(const Bit&)> on_bit;
    // each 32-bit word the logic delivers, bit 0 received first
    std::function<void(double, uint32_t)> on_word;

    double time() const { return t_; }
    double vctrl() const { return filter_.vctrl(); }
    double vcap() const { return filter_.vcap(); }
    int band() const { return band_; }
    bool pd_en() const { return pd_en_; }
    double ring_frequency() const;
    double ring_frequency_at(int band, double vctrl) const { return ring_.frequency(band, vctrl); }
    double kvco_at(int band, double vctrl) const { return ring_.kvco(band, vctrl); }
    double unit_current_at(double vctrl) const { return pump_.unit_current(vctrl); }
    double filter_r() const { return filter_.r(); }
    double filter_c() const { return filter_.c(); }
    double data_rate() const { return 1 / transmitter_.ui(); }
    double ring_restarted_at() const { return restarted_at_; }
    const Channel& channel() const { return channel_; }
    std::vector<SignalDetector::Edge> sigdet_edges() const { return detector_.edges(t_); }

    // A register write on the first falling reference edge at or after `at`.
    void write_register(double at, int address, uint16_t data);

    // Changes that take effect from a time not yet sent.
    void add_idle(const Idle& idle) { transmitter_.add_idle(idle); }
    void add_sj_step(const JitterStep& step);
    double sent_to() const { return transmitter_.next_nominal_edge(); }
    double word_lag() const;

    // from the logic
    bool lock() const { return outputs_.lock; }
    bool cal_fail() const { return outputs_.cal_fail; }
    int state() const { return (status_ >> 2) & 15; }
    uint16_t errors() const { return errors_; }
    bool errors_read() const { return errors_read_; }
    int fll_pulses() const { return fll_pulses_; }
    int lock_drops() const { return lock_drops_; }
    int pd_en_drops() const { return pd_en_drops_; }
    double pd_enabled_at() const { return pd_enabled_at_; }
    double ring_frequency_at_pd_enable() const { return frequency_at_pd_enable_; }
    double bits_sent() const { return bits_sent_; }

private:
    struct Change {
        double time;
        int sampler;
        bool value;
        bool operator>(const Change& other) const { return time > other.time; }
    };

    enum class Knob { reset_on, reset_off, ring_stop, ring_start, ring_push, ring_release, ring_first_phase, pd_enable };

    struct Event {
        double time;
        Knob knob;
    };

    struct Write {
        double time;
        int address;
        uint16_t data;
    };

    double frequency(double vctrl) const;
    double pump_current() const;
    double time_to_phase(double current, double before) const;
    void advance(double dt, double current);
    void phase_event();
    void reference_edge();
    void knob_event(const Event& event);
    void apply_logic();
    void restart_ring();
    void supply(double t);
    void detect(double t);
    void clock_logic(bool level);

    Params params_;
    Scenario scenario_;
    Transmitter transmitter_;
    Channel channel_;
    std::array<Sampler, 8> samplers_;
    Random noise_;
    Random toss_;
    Random jitter_;
    PhaseDetectorInputs pd_view_;
    ChargePump pump_;
    LoopFilter filter_;
    Ring ring_;
    Deserialiser deserialiser_;
    SignalDetector detector_;
    std::unique_ptr<Logic> logic_;

    double t_ = 0;

    // controls fed back from the logic (or held, without it)
    int band_ = 0;
    bool fll_up_ = false;
    bool fll_dn_ = false;
    bool pd_en_ = false;
    bool park_ = false;
    LogicOutputs outputs_;

    // ring
    bool running_ = true;
    bool stopped_by_knob_ = false;
    double restarted_at_ = -1;
    int phase_ = 0;
    long cycle_ = 0;
    double remaining_ = 0;
    double pushed_ = 0;

    std::priority_queue<Change, std::vector<Change>, std::greater<Change>> changes_;
    std::vector<Event> events_;
    size_t next_event_ = 0;

    // reference clock and register port
    long reference_edges_ = 0;
    bool reference_level_ = false;
    int port_address_ = 2;
    int port_held_ = 0;
    bool port_writing_ = false;
    std::deque<Write> writes_;
    uint16_t errors_ = 0;
    bool errors_read_ = false;
    uint16_t status_ = 0;
    int fll_pulses_ = 0;
    int lock_drops_ = 0;
    int pd_en_drops_ = 0;

    std::deque<double> undetected_;
    double supplied_to_ = -1;
    double bits_sent_ = 0;
    double sj_most_ = 0;
    double pd_enabled_at_ = -1;
    double frequency_at_pd_enable_ = 0;
    bool stop_ = false;
};
