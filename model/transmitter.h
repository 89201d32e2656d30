// Stage 1: PRBS7 transmitter with ppm offset, sinusoidal and random jitter, and idles
#pragma once

#include <vector>

#include "prbs.h"
#include "random.h"

enum class Silence { common_mode, held };

struct Idle {
    double from = 0;
    double to = 0;
    Silence kind = Silence::common_mode;
};

// Sinusoidal jitter amplitude from a time on, in UI peak to peak.
struct JitterStep {
    double from = 0;
    double uipp = 0;
};

struct TransmitterSettings {
    double start = 0;
    double ppm = 200;
    double sj_hz = 10e6;
    std::vector<JitterStep> sj;
    double rj = 0;
    std::vector<Idle> idles;
};

// Levels are +-1 for the TX's +-200 mV differential into a matched load, 0 at its common mode.
struct Bit {
    long index = 0;
    double edge = 0;
    double level = 0;
};

class Transmitter {
public:
    Transmitter(const TransmitterSettings& settings, double nominal_ui, uint64_t seed);

    Bit next();
    double ui() const { return ui_; }
    double next_nominal_edge() const { return settings_.start + index_ * ui_; }
    double sj_uipp(double t) const;
    void add_idle(const Idle& idle) { settings_.idles.push_back(idle); }
    void add_sj_step(const JitterStep& step) { settings_.sj.push_back(step); }

private:
    const Idle* idle_at(double t) const;

    TransmitterSettings settings_;
    double ui_;
    long index_;
    Prbs7 prbs_;
    Random random_;
    double last_data_level_ = 1;
};
