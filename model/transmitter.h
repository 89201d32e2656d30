// Stage 1: transmitter with its data patterns, ppm offset, sinusoidal and random jitter, and idles
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "random.h"

enum class Silence { common_mode, held };

struct Idle {
    double from = 0;
    double to = 0;
    Silence kind = Silence::common_mode;
};

// Data patterns by name, each from its first bit: prbs7, prbs15 and prbs31 (each seeded all ones),
// 1010 and 1100.
using Pattern = std::function<int()>;
std::vector<std::string> pattern_names();
bool known_pattern(const std::string& name);
Pattern make_pattern(const std::string& name);

// The data pattern from a time on.
struct PatternChange {
    double from = 0;
    std::string name;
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
    std::string pattern = "prbs7";
    std::vector<PatternChange> pattern_changes;
};

// Levels are +-1 for the TX's +-200 mV differential into a matched load, 0 at its common mode.
struct Bit {
    long index = 0;
    double edge = 0;
    double level = 0;
    bool data = false;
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
    int data_bit(double t);

    TransmitterSettings settings_;
    double ui_;
    long index_;
    Random random_;
    std::vector<PatternChange> changes_;
    size_t change_ = 0;
    Pattern pattern_;
    double last_data_level_ = 1;
};
