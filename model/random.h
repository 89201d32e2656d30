// Seeded random streams, one for each source of randomness
#pragma once

#include <cstdint>
#include <random>

class Random {
public:
    Random(uint64_t seed, uint64_t stream) : engine_(mix(seed * 0x100 + stream)) {}

    double gaussian() { return normal_(engine_); }
    bool coin() { return (engine_() >> 63) != 0; }

private:
    static uint64_t mix(uint64_t x)
    {
        x += 0x9e3779b97f4a7c15ULL;
        x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
        x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
        return x ^ (x >> 31);
    }

    std::mt19937_64 engine_;
    std::normal_distribution<double> normal_;
};

enum Stream : uint64_t {
    transmitter_jitter = 1,
    sampler_noise = 2,
    ring_jitter = 3,
    undecided_sampler = 4,
};
