// PRBS generators, b[n] = b[n-tap] xor b[n-length]
#pragma once

#include <cstdint>

template <int Length, int Tap>
class Prbs {
public:
    static constexpr uint32_t mask = (1u << Length) - 1;

    explicit Prbs(uint32_t seed = mask) : state_(seed & mask) {}

    // The seed's most significant bit is b[n-length].
    int next()
    {
        int bit = ((state_ >> (Length - 1)) ^ (state_ >> (Tap - 1))) & 1;
        state_ = ((state_ << 1) | bit) & mask;
        return bit;
    }

private:
    uint32_t state_;
};

// x^7 + x^6 + 1
using Prbs7 = Prbs<7, 6>;
// x^15 + x^14 + 1
using Prbs15 = Prbs<15, 14>;
// x^31 + x^28 + 1
using Prbs31 = Prbs<31, 28>;
