# Clock phases: first deck far over its CPU budget

The first clock_phases deck started the loaded ring from p = n, as ring_bands does, and averaged eight cycles from 1.5 ns on. One nominal run at tt (band 3, vctrl 0.38 V, 3.9 ns simulated) took 51 CPU seconds, so sixteen seeds would have cost about 14 CPU minutes a corner against the 5 minutes a corner that CI aims at.

The ring, sixteen buffers and eight samplers make about 330 BSIM-CMG devices. At the 1 ps step limit a nanosecond costs about 14 CPU seconds with the samplers and 8 without them, so the only room was in the simulated time.

We now start every run from a travelling wave (ph0, ph5, ph6 and ph7 high, the others low), which is a state of the running ring, where p = n is the latch that the skip inverters must break. The ring then runs at its final period from its first cycle. With seed 1 at tt, the spacing errors from 0.2 ns on matched those from 1.4 ns on within 0.003 ps, so a spacing run averages two cycles from 0.2 ns on and ends near 0.9 ns. The start from p = n stays ring_bands' check.

The band search runs the ring and buffers without the samplers, which moved the period by 0.003 % at tt. With twelve seeds a corner took 200 to 291 CPU seconds on today's ring (`python3 benches/signoff/clock_phases.py --corner tt`, `ss` and `ff`).
