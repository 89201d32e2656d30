# 16 Gb/s quarter-rate CDR receiver on ASAP7

This is the receive lane of a retimer's host port: a 16 Gb/s NRZ quarter-rate bang-bang clock and data recovery from the pads to a 32-bit word at 500 MHz, on ASAP7 LVT FinFETs at 0.7 V. A four-stage differential ring at 4 GHz gives eight phases half a UI apart, and each phase clocks a StrongARM sampler directly, so there is no full-rate clock anywhere. Four samplers take data and four take edges; their Alexander decisions drive a V/I converter into a series-RC filter on the ring's control line. A 4:16 transistor deserialiser hands 16-bit words to the logic, which makes the 32-bit word, picks the ring's band, runs the FLL and the wake-up sequence, and takes lock from the ring's frequency against the reference whatever the traffic. The analog blocks are hand-written SPICE on the kit's devices (`cells/`), the logic is SystemVerilog (`rtl/`) routed by the kit's stock OpenROAD flow, and a C++ link model (`model/`) runs the logic's training on parameters characterised from the transistors. `doc/datasheet.md` has the pins, the operating conditions and every figure, and `doc/design.md` how the blocks work.

```
 bench TX --- channel ---+ pads    +------+   +------+   8 x StrongARM   d0..3 --> deser 4:16 --> logic 16:32 --> word[31:0] @ 500 MHz
 400 mVppd   RLGC 6 dB   | 200 fF  | term |-->| CTLE |--> sampler ------> e0..3 --+      ^ tap 5    ^  |  ^
 50 ohm legs @ 8 GHz     | per leg +------+   +------+        ^ clk0..7           |      | c1g0..3 |  |  +-- ref_clk 125 MHz, sig_det
                                                  +--> sigdet  |                   v      |         |  |
           ibias 20 uA -> bias   +--------------+  vctrl  +-------+   +-----+   +----+   |  clk1g  |  +--> band, fll_up/dn,
                                 | ring 4 GHz   |<--------| R + C |<--| V/I |<--| PD |<--+---------+      pd_en, vctrl_rst
                                 | 8 bands      |--> 16 clock buffers, divider /4 (tap 1)
                                 +--------------+
```

## Results

The figures are those of the CI run on ad6c31a (`.ci/run` on a clean clone), whose sign-off run ran every bench at tt, ss and ff with fixed seeds and ended SIGNOFF PASS. Each row is the specification's, or the project's where marked; "model" figures come from the C++ link model on parameters that the same bench characterised on transistors at that corner. The datasheet gives every row, with the seeds, sigmas and doubled-wire figures.

| Row | Limit | tt, ss, ff | Bench |
|---|---|---|---|
| lane_prbs, lane_bits | 0 errors in at least 254 bits | 0 errors in 256 bits at each corner | lane, transistors, PRBS7 +200 ppm through pads and channel |
| energy_tt, energy_budget (project) | at most 1.2 pJ/bit at tt; 0.25 pJ/bit | 0.164, 0.121, 0.228 pJ/bit | lane, transistors |
| margin_agreement | at most 20 % | 2.82, 0.90, 8.09 % | lane, model against transistors |
| ctle_eye_ss, sampler_resolve_ss | at least 80 mV; at most 60 ps | 345.3 mV; 44.9 ps at ss | ctle_eye, sampler, transistors |
| sampler_offset | at most 20 mV (3 sigma) | 15.7, 17.2, 14.7 mV | sampler_offset, 30 dies each from a supply ramp |
| phase_spacing | at most 5 ps | 3.39, 2.97, 3.98 ps | clock_phases, 12 dies each |
| band_reach, held_band (project) | at most 2 %, 0 % | 0 % and 0 % at each corner | ring_bands, transistors |
| ring_fmax | at most 8.8 GHz | 6.94, 6.14, 7.62 GHz | ring_bands, transistors |
| cold_lock | at most 20 µs (stretch 5 µs) | 4.76, 4.75, 4.82 µs | model, PRBS7 and PRBS31 alike |
| relock, relock_prbs31 (project) | at most 2 µs | 0.446 µs at each corner; 0.354, 0.446, 0.614 µs | model, worst over idles of 10 ns to 50 µs |
| hold_prbs31 (project) | 0 errors, drops and fails | 0 at each corner, 3.2e7 bits | model, 1 ms of PRBS31 at +200 and -200 ppm |
| jtol_stretch | at least 0.3 UIpp at 10 MHz | 10.65, 7.9, 16.0 UIpp | model estimate |
| ber_estimate (stretch) | log10 at most -12 | -271, -122, -758 | model estimate |
| sigdet_assert, _release, _threshold (project) | at most 20 ns; 30 to 100 mV | 1.94, 1.98, 1.75 ns; 9.68, 12.59, 6.70 ns; 64.5, 60.5, 69.5 mV | sigdet, transistors |
| sigdet_mismatch_threshold (project) | 30 to 100 mV at 3 sigma | 41.4 to 88.7, 34.2 to 86.1, 45.3 to 93.3 mV | sigdet_mismatch, 20 dies each |
| ctle_offset_recovery (project) | at most 200 ns | 95.5, 137.4, 61.9 ns | ctle_offset, transistors |
| logic_bench, logic_reset | 0 failures | 0 failures in 23 cases, 0 outputs | logic (model), Icarus |
| flow_violations, flow slacks | 0 violations, slack at least 0 | 0; slow 24.3, 31.8 ps; fast 165.7, 15.5 ps | flow, routed logic, 5 % derate |
| vi_direction (project) | 0 units | 0 at each corner | model bench, V/I on transistors |
| logic_energy (stretch) | at most 0.5 pJ/bit | 0.242 pJ/bit | flow, typical Liberty, clk1g at 1 GHz |

## Commands

| Command | Time | What it does |
|---|---|---|
| `make lane` | 10.4 min, 728 CPU s | the main job at tt: characterises every block, trains the logic on the model, runs the lane on transistors from the logic's band and vcap, and prints its figures |
| `make test` | 28 min, 157 CPU min | the unit tests, the model's build and the whole sign-off run; `.ci/run` installs what it uses and calls it |

`make lane` took 10.4 minutes on a fresh clone of 48aa7f2, with the model's build, and about nine of them in the transistor lane, which runs on one core and prints how far it has come every 5 % on stderr. The project needs the `signoff` command, ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with `read_slang`, and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` by default). The `Makefile` has further targets: one for each block bench, the flow, the gm/ID and delay tables, the plots and the two recorded sweeps.

## Sign-off

`make test` ends with `signoff run signoff/cdr.toml`, whose last line is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `signoff/pending` holds what isn't built yet: the ring's mismatch bench, a start from a supply ramp for the detector's and the phase-spacing mismatch dies, the margin under long scrambled patterns, and the 8 Gb/s burst mode. `make test` prints the list before the run.

## Speed

`.ci/run` on a clean clone of ad6c31a took 28.4 minutes on the eight cores of this machine, with only a few short model runs of ours beside it, and spent 9395 CPU seconds (156.6 CPU minutes, user and system time from `/usr/bin/time`): 1520 s of wall time in the spec group and 79 s in the four faults, the rest in the installs, the 704 unit tests (104 s) and the model's build. That is above the 150 CPU minutes we aim for, so a two-core machine would need about 80 minutes. The lanes and the flow are most of it, and neither could be made cheaper without moving its figures (`doc/failures/lane-step-above-1ps.md`, `lane-solver-options.md`); what did move CPU is in `doc/failures/ci-runs-beyond-cores.md` and `vi-dc-sweep.md`.

Sign-off starts 16 benches at once, and their ngspice and model runs share one slot a core, since a run took a fifth more CPU with twice as many runs as cores. The flow routes on two threads beside them and holds two slots. The flow_units fault now stops after synthesis in 21 CPU s, where it used to spend 31 CPU minutes routing an impossible clock, and vi_swap stops after the V/I in a few seconds a corner. CPU seconds of each bench in the same run, as it printed them (`cpu_s`, the whole bench with its model runs; for ring_bands its closing line), with ×2 for wire_scale 2:

| Bench | tt | ss | ff | tt ×2 | ss ×2 | ff ×2 |
|---|---|---|---|---|---|---|
| lane | 726 | 682 | 807 | 694 | 664 | 746 |
| flow | 1524 | | | | | |
| ring_bands | 131 | 141 | 141 | 129 | 135 | 134 |
| model | 209 | 201 | 248 | | | |
| clock_phases | 157 | 135 | 177 | | 132 | |
| sigdet_mismatch | 147 | 144 | 163 | | | |
| sigdet | 86 | 95 | 90 | | | |
| sampler_offset | 56 | 56 | 56 | | | |
| ctle_eye | | 75 | | | 74 | |
| ctle_offset | 30 | 30 | 33 | | | |

In the faults, logic_timeout took 81 CPU s, flow_units 21 and sampler_precharge 10. The logic bench and the channel run at tt only (28 and 1 CPU s), and the sampler at ss (11 and 14 CPU s).

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file, and the lane top `cdr_lane.sp` |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the OpenROAD flow's configuration, constraints, clock check, script and report |
| `model/` | the C++ link model around the Verilated logic, and `tt.params` |
| `benches/signoff/` | the benches that `signoff/cdr.toml` runs |
| `benches/design/` | design benches: the gm/ID and delay tables, the CTLE's sizing, the loop blocks and the deserialiser |
| `benches/decks/` | the ngspice decks of every bench, and the parts that several share |
| `benches/rxbench/` | measurement code that the benches share |
| `benches/plots/`, `benches/sweeps/` | the plot scripts, and the crossed-corner and wire-load sweeps recorded in `doc/` |
| `benches/behavioural/`, `benches/logic/` | behavioural blocks, and the Icarus benches of the logic |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests; `cases/` with their inputs and `faults/` with the deliberate test bugs |
| `doc/` | the datasheet, the design notes, the design review, design failures, tables and plots |
