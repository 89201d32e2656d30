// PRBS7, b[n] = b[n-6] xor b[n-7]
#pragma once

class Prbs7 {
public:
    explicit Prbs7(unsigned seed = 0x7F) : state_(seed & 0x7F) {}

    // The seed's most significant bit is b[n-7].
    int next()
    {
        int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
        state_ = ((state_ << 1) | bit) & 0x7F;
        return bit;
    }

private:
    unsigned state_;
};
