#include "transmitter.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "prbs.h"

namespace {

Pattern repeating(std::vector<int> bits)
{
    return [bits, at = size_t(0)]() mutable {
        int bit = bits[at];
        at = (at + 1) % bits.size();
        return bit;
    };
}

struct NamedPattern {
    std::string name;
    std::function<Pattern()> make;
};

// Further patterns are further rows.
const std::vector<NamedPattern>& patterns()
{
    static const std::vector<NamedPattern> table = {
        {"prbs7", [] { return Pattern([prbs = Prbs7()]() mutable { return prbs.next(); }); }},
        {"prbs15", [] { return Pattern([prbs = Prbs15()]() mutable { return prbs.next(); }); }},
        {"prbs31", [] { return Pattern([prbs = Prbs31()]() mutable { return prbs.next(); }); }},
        {"1010", [] { return repeating({1, 0}); }},
        {"1100", [] { return repeating({1, 1, 0, 0}); }},
    };
    return table;
}

const NamedPattern* find_pattern(const std::string& name)
{
    for (const NamedPattern& pattern : patterns())
        if (pattern.name == name)
            return &pattern;
    return nullptr;
}

}  // namespace

std::vector<std::string> pattern_names()
{
    std::vector<std::string> names;
    for (const NamedPattern& pattern : patterns())
        names.push_back(pattern.name);
    return names;
}

bool known_pattern(const std::string& name)
{
    return find_pattern(name) != nullptr;
}

Pattern make_pattern(const std::string& name)
{
    const NamedPattern* pattern = find_pattern(name);
    if (!pattern)
        throw std::invalid_argument("no data pattern " + name);
    return pattern->make();
}

Transmitter::Transmitter(const TransmitterSettings& settings, double nominal_ui, uint64_t seed)
    : settings_(settings),
      ui_(nominal_ui / (1 + settings.ppm * 1e-6)),
      index_(-static_cast<long>(std::ceil(settings.start / ui_)) - 1),
      random_(seed, transmitter_jitter),
      changes_(settings.pattern_changes),
      pattern_(make_pattern(settings.pattern))
{
    std::stable_sort(changes_.begin(), changes_.end(),
                     [](const PatternChange& a, const PatternChange& b) { return a.from < b.from; });
}

double Transmitter::sj_uipp(double t) const
{
    double uipp = 0;
    for (const JitterStep& step : settings_.sj)
        if (step.from <= t)
            uipp = step.uipp;
    return uipp;
}

const Idle* Transmitter::idle_at(double t) const
{
    for (const Idle& idle : settings_.idles)
        if (idle.from <= t && t < idle.to)
            return &idle;
    return nullptr;
}

// A change takes effect at the first data bit at or after its time, from the pattern's first bit.
int Transmitter::data_bit(double t)
{
    while (change_ < changes_.size() && changes_[change_].from <= t)
        pattern_ = make_pattern(changes_[change_++].name);
    return pattern_();
}

Bit Transmitter::next()
{
    Bit bit;
    bit.index = index_;
    double nominal = next_nominal_edge();
    ++index_;

    const double pi = 3.14159265358979323846;
    double jitter = 0;
    double uipp = sj_uipp(nominal);
    if (uipp > 0)
        jitter = 0.5 * uipp * ui_ * std::sin(2 * pi * settings_.sj_hz * nominal);
    if (settings_.rj > 0)
        jitter += settings_.rj * random_.gaussian();
    bit.edge = nominal + jitter;

    // Bits before the start are at the common mode, as the lane's bench sends them.
    if (nominal < settings_.start - 0.5 * ui_) {
        bit.level = 0;
        return bit;
    }
    if (const Idle* idle = idle_at(nominal)) {
        bit.level = idle->kind == Silence::held ? last_data_level_ : 0;
        return bit;
    }
    bit.level = data_bit(nominal) ? 1 : -1;
    bit.data = true;
    last_data_level_ = bit.level;
    return bit;
}
