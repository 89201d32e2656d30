// Stage 5: transition-gated Alexander phase detector, unclocked
#pragma once

// Bit k of each mask is slice k. Masks rather than arrays of bool keep the PD free of branches
// on the data, which a branch predictor would often get wrong.
struct PhaseDetectorInputs {
    unsigned d = 0;
    unsigned e = 0;
    bool enable = false;
};

struct PhaseDetectorOutputs {
    unsigned up = 0;
    unsigned dn = 0;
};

// Each slice follows its latched inputs as they stand; slice 3 takes d0, which
// belongs to the next ring cycle once d0 has decided again.
inline PhaseDetectorOutputs phase_detector(const PhaseDetectorInputs& in)
{
    PhaseDetectorOutputs out;
    if (!in.enable)
        return out;
    unsigned next = (in.d >> 1 | in.d << 3) & 15;
    unsigned transition = in.d ^ next;
    out.up = transition & (in.d ^ in.e);
    out.dn = transition & (in.e ^ next);
    return out;
}
