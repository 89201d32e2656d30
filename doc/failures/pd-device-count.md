# PD: 228 devices made the lane slow to simulate

The whole-lane transistor run cost about 100 CPU s per simulated ns, and 90 % of it went into BSIM-CMG device evaluations, so the cost follows the device count. The phase detector had 228 of the lane's 1320 devices, more than any block but the deserialiser.

The first PD was plain static CMOS. Every input had two inverters, and each slice had four complementary gates (d xor e, e xor next d and their complements), a NAND3 and an output inverter for each output.

We now use one gate for the transition and one complementary pair for x = d xor e in each slice, because when there is a transition, e xor next d equals not x. A transmission-gate pair gives tn = d xnor next d, four pass PMOS with a cross-coupled NMOS pair give x and xn, and up = nor(tn, xn) and dn = nor(tn, x) share their top PMOS. The enable acts in the data input stage, a NOR that holds every d_b low while pd_en is low, so no slice sees a transition. Each edge input has two inverters, so that e_t arrives with d_t. Each input pin still sees 2 + 2 fins of gate. The cell has 110 devices, and the lane has 1202.

The first pass-gate version had one inverter on each edge input and no skew in its gates. It passed the truth table, but in the loop_blocks PD run at tt, where all inputs switch together, its outputs glitched up to 0.48 V for 11 ps. When e(k) and the next d change together, tn follows a first-stage node or a second-stage node depending on d(k), so no single delay of e avoids the race. We skewed every gating signal to close fast and open slowly, so an output turns off before its inputs can cross and turns on after they have settled. This removed the glitches, at the price of outputs that rise about 11 ps later than they fall at tt (3 ps before), which shortens every up and dn pulse by that much.

| loop_blocks PD run (transistors) | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| Devices | 228 | 110 | 228 | 110 | 228 | 110 |
| pd_truth_failures (41 vectors) | 0 | 0 | 0 | 0 | 0 | 0 |
| Delay median (ps) | 41.7 | 33.1 | 57.3 | 43.8 | 31.4 | 25.6 |
| Delay max (ps) | 43.9 | 39.7 | 59.9 | 51.9 | 33.6 | 31.1 |
| Power (µW) | 25.8 | 18.2 | 22.3 | 15.5 | 31.0 | 22.4 |
| Largest bump on a steady output (mV) | 27 | 37 | 26 | 50 | 33 | 30 |
| Bench CPU time (s) | 73 | 45 | 90 | 44 | 75 | 39 |

The bump is the largest excursion of an output that the truth table holds steady across a vector change, read from the same run's waveforms. Neither cell's outputs crossed a tenth of the supply in that way. With every wire load doubled at ss, the delay is 56.2 ps median and 66.2 ps max, against 81.1 ps and 84.6 ps for the old cell. We have not rerun the lane, and the saving there is only an estimate: 118 fewer devices is 9 % of the lane.
