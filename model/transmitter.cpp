#include "transmitter.h"

#include <cmath>

Transmitter::Transmitter(const TransmitterSettings& settings, double nominal_ui, uint64_t seed)
    : settings_(settings),
      ui_(nominal_ui / (1 + settings.ppm * 1e-6)),
      index_(-static_cast<long>(std::ceil(settings.start / ui_)) - 1),
      random_(seed, transmitter_jitter)
{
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
    bit.level = prbs_.next() ? 1 : -1;
    last_data_level_ = bit.level;
    return bit;
}
