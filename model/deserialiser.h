// Stage 9: divider and 4:16 deserialiser
#pragma once

#include <array>
#include <cstdint>

// d0 and d1 of ring cycle n are re-latched at phase 5 of cycle n. Capture group n mod 4
// takes them with d2 and d3 at phase 1 of cycle n + 1, the divider's tap. The word of
// cycles 4m..4m+3 reaches des_data as clk1g falls at phase 1 of cycle 4m + 4, and clk1g
// rises at phase 1 of cycle 4m + 2.
class Deserialiser {
public:
    void relatch(bool d0, bool d1)
    {
        relatched_[0] = d0;
        relatched_[1] = d1;
    }

    void capture(long cycle, bool d2, bool d3)
    {
        int group = static_cast<int>(cycle & 3);
        bool bits[4] = {relatched_[0], relatched_[1], d2, d3};
        for (int k = 0; k < 4; ++k) {
            uint16_t mask = static_cast<uint16_t>(1u << (4 * group + k));
            captured_ = bits[k] ? (captured_ | mask) : (captured_ & ~mask);
        }
    }

    uint16_t word() const { return captured_; }

    static bool clk1g_falls(long cycle) { return (cycle & 3) == 0; }
    static bool clk1g_rises(long cycle) { return (cycle & 3) == 2; }

private:
    std::array<bool, 2> relatched_{};
    uint16_t captured_ = 0;
};
