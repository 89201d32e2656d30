// Stage 5: transition-gated Alexander phase detector, unclocked
#pragma once

#include <array>

struct PhaseDetectorInputs {
    std::array<bool, 4> d{};
    std::array<bool, 4> e{};
    bool enable = false;
};

struct PhaseDetectorOutputs {
    std::array<bool, 4> up{};
    std::array<bool, 4> dn{};
};

// Each slice follows its latched inputs as they stand; slice 3 takes d0, which
// belongs to the next ring cycle once d0 has decided again.
inline PhaseDetectorOutputs phase_detector(const PhaseDetectorInputs& in)
{
    PhaseDetectorOutputs out;
    if (!in.enable)
        return out;
    for (int k = 0; k < 4; ++k) {
        bool next = in.d[(k + 1) % 4];
        bool transition = in.d[k] != next;
        out.up[k] = transition && (in.d[k] != in.e[k]);
        out.dn[k] = transition && (in.e[k] != next);
    }
    return out;
}
