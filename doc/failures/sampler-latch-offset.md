# Sampler: latch mismatch dominated the offset

The first sizing had an 18-fin input pair, a 4-fin cross-coupled NMOS pair, 3-fin PMOS loads and an 8-fin tail, with no capacitance added on the x nodes (the drains of the input pair). The sampler_offset bench (30 seeds, transistors) gave 32.9 mV at tt and 39.0 mV at ss for |mean| + 3 sigma, with sigma 9.7 mV and 11.4 mV, against the specification's 20 mV.

One-device delvtrand runs of the same search showed why. A threshold shift on one latch NMOS moved the input offset by 0.67 of the shift at tt, and a 4-fin device has 7.5 mV sigma, so the latch pair alone gave about 7 mV of input offset sigma against 5 mV from the input pair. With the large tail the input pair ran at a high overdrive and low gm/ID, so it had built little difference on the x nodes by the time the latch NMOS turned on.

We cut the tail to 6 fins and put 1 fF on each x node, which holds the latch NMOS off for longer while the input pair integrates. The latch NMOS grew to 12 fins. Together these brought the latch's share down to 0.44 of its threshold shift at ss, and the NAND gates went from 2 to 3 fins to win back the speed. The input pair then needed more fins as well (see the note on the pair size).
