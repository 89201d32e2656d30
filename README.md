# 16 Gb/s quarter-rate CDR receiver on ASAP7

This is the receive lane of a retimer's host port: a 16 Gb/s NRZ quarter-rate bang-bang clock and data recovery from the pads to a 32-bit word at 500 MHz, on ASAP7 LVT FinFETs at 0.7 V. A four-stage differential ring at 4 GHz gives eight phases half a UI apart, and each phase clocks a StrongARM sampler directly, so the oscillator itself retimes and demultiplexes the data. There is no full-rate clock anywhere. Four samplers take data and four take edges. Their Alexander decisions, gated by transitions, drive a V/I converter into a series-RC filter on the ring's control line. A 4:16 transistor deserialiser hands 16-bit words at 1 GHz to the logic, which makes the 32-bit word, picks the ring's band, runs the FLL and the wake-up sequence, and checks PRBS7. Every analog block is hand-written SPICE on the kit's devices, and the logic is SystemVerilog. The technique follows the quarter-rate CDR of "A 40-Gb/s CMOS transceiver for SONET OC-768" (research project report, section 3, Design and fabrication methods).

```
 bench TX --- channel ---+ pads    +------+   +------+   8 x StrongARM   d0..3 --> deser 4:16 --> logic 16:32 --> word[31:0] @ 500 MHz
 400 mVppd   RLGC 6 dB   | 200 fF  | term |-->| CTLE |--> sampler ------> e0..3 --+      ^ tap 5    ^  |  ^
 50 ohm legs @ 8 GHz     | per leg +------+   +------+        ^ clk0..7           |      | c1g0..3 |  |  +-- ref_clk 125 MHz, sig_det
                                                              |                   v      |         |  |
           ibias 20 uA -> bias   +--------------+  vctrl  +-------+   +-----+   +----+   |  clk1g  |  +--> band, fll_up/dn,
                                 | ring 4 GHz   |<--------| R + C |<--| V/I |<--| PD |<--+---------+      pd_en, vctrl_rst
                                 | 8 bands      |--> 16 clock buffers, divider /4 (tap 1)
                                 +--------------+
```

## Results

The figures come from the CI run of `.ci/run` on a clean clone of 80f9225 (HOME empty, eight cores), whose `signoff run signoff/cdr.toml` runs every bench below at tt, ss and ff. The run column names the bench and corners, and whether the figure comes from transistors or from the C++ link model, whose parameters the same bench characterised at that corner. Every run uses fixed seeds.

| Row | Limit | Figure | Run |
|---|---|---|---|
| channel_loss | 5.9 to 6.1 dB | 6.0008 dB | channel, tt (channel model) |
| channel_pulse | at most 5 % | 0.0385 % | channel, tt (channel model) |
| lane_prbs_tt | 0 errors | 0 errors | lane, tt, transistors |
| lane_bits_tt | at least 254 bits | 256 bits | lane, tt, transistors |
| lane_prbs | 0 errors | 0, 0, 0 errors | lane, tt, ss, ff, transistors |
| lane_bits | at least 254 bits | 256, 256, 256 bits | lane, tt, ss, ff, transistors |
| energy_tt | at most 1.2 pJ/bit | 0.162 pJ/bit | lane, tt, transistors |
| margin_agreement | at most 20 % | 5.09, 12.46, 8.63 % | lane, tt, ss, ff, model against transistors |
| ctle_eye_ss | at least 80 mV | 345.3 mV | ctle_eye, ss, 127 bits, transistors |
| sampler_resolve_ss | at most 60 ps | 44.9 ps | sampler, ss, transistors |
| sampler_offset | at most 20 mV | 15.7, 17.2, 14.7 mV | sampler_offset, tt, ss, ff, 30 seeds each, sigma 4.8, 5.2, 4.6 mV, transistors |
| phase_spacing | at most 5 ps | 3.39, 2.97, 3.98 ps | clock_phases, tt, ss, ff, 12 seeds each, sigma 0.59, 0.50, 0.72 ps, transistors |
| band_reach | at most 2 % | 0, 0, 0 % | ring_bands, tt, ss, ff, transistors |
| ring_fmax | at most 8.8 GHz | 6.94, 6.14, 7.62 GHz | ring_bands, tt, ss, ff, transistors |
| relock | at most 2 µs | 0.198, 0.198, 0.198 µs | model relock, the worse of the two idles, tt, ss, ff, model |
| cold_lock | at most 20 µs | 4.62, 3.45, 4.67 µs | model lock, tt, ss, ff, model |
| logic_bench | 0 failures | 0 failures | logic, tt, model |
| logic_cases | at least 6 cases | 12 cases | logic, tt, model |
| logic_reset | 0 outputs | 0 outputs | logic, Icarus |
| cold_lock_stretch (stretch) | at most 5 µs | 4.62, 3.45, 4.67 µs | model lock, tt, ss, ff, model |
| jtol_stretch (stretch) | at least 0.3 UIpp | 11.3, 7.8, 16.0 UIpp | model jtol, tt, ss, ff, model estimate |
| ber_estimate (stretch) | at most -12 | -275, -125, -760 | model jtol, tt, ss, ff, model estimate |
| held_band (the project's) | 0 % | 0, 0, 0 % | ring_bands, tt, ss, ff, transistors |
| sigdet_assert (the project's) | at most 20 ns | 0.27, 0.65, 0.12 ns | sigdet, tt, ss, ff, transistors |
| sigdet_release (the project's) | at most 20 ns | 11.6, 14.7, 8.2 ns | sigdet, tt, ss, ff, the worse of two silent inputs, transistors |
| sigdet_threshold_min, _max (the project's) | 30 to 100 mV | 60.5, 75.5, 45.5 mV | sigdet, tt, ss, ff, transistors |
| sigdet_hysteresis (the project's) | at least 5 mV | 24, 28, 20 mV | sigdet, tt, ss, ff, transistors |
| ctle_offset_recovery (the project's) | at most 200 ns | 95.5, 137.4, 61.9 ns | ctle_offset, tt, ss, ff, transistors |
| ctle_offset_wander (the project's) | at most 20 mV | 5.54, 4.05, 7.77 mV | ctle_offset, tt, ss, ff, transistors |
| energy_budget (the project's) | at most 0.25 pJ/bit | 0.162, 0.120, 0.226 pJ/bit | lane, tt, ss, ff, transistors |

The rows with doubled wire loads are printed beside these, and `doc/wire_loads.md` gives every margin at wire_scale 1 and 2. The five rows of the logic's OpenROAD flow are not measured yet and stand in `signoff/pending`.

Relock is the worse of two idles of 50 µs. After an idle with the TX at its common mode the model relocks in 0.198 µs at every corner. After one with the TX held at one level, the module's coupling capacitors hold the whole level, and the CTLE's input high-pass (0.5 pF and 80 kΩ a side, 41 ns at tt) takes it out ahead of the input pair, so the model relocks in 0.198 µs at tt, ss and ff as well. The signal detector, not word activity, lets the logic enable the PD, and the model takes its measured threshold and delays.

The BER estimates and the jitter tolerance assume 0.5 ps rms of random jitter at the TX, 0.25 ps rms a period in the ring, and the samplers' noise from `.noise` (1.53, 2.06 and 1.32 mV rms at tt, ss and ff). The model decides without the TX's jitter and the samplers' noise and takes a Gaussian tail of both at each data sample, so the BER is an estimate and not a count. Jitter tolerance is the largest sinusoidal jitter at 10 MHz whose estimate stays at or below 1e-12. The lane on transistors is noiseless and compares 256 bits, which proves no low error rate.

The transistor lane starts from the band and vcap that the logic left at lock on the model at the same corner: band 3 at 0.381 V at tt, band 4 at 0.326 V at ss and band 3 at 0.305 V at ff. Its smallest sampling margin is 171.7, 136.0 and 134.5 mV at tt, ss and ff, against 162.9, 152.9 and 146.1 mV in the model's replay of the same bits. sig_det rose 0.94, 1.37 and 0.79 ns into the run and stayed high over the compared bits at every corner. The lane draws 0.162, 0.120 and 0.226 pJ/bit at tt, ss and ff, within the plan's 0.25 pJ/bit, which the project's row energy_budget now holds at every corner. The ring was scaled to three quarters of its width for it, with the same band map, and draws 1.46, 1.12 and 1.94 mW at 4 GHz (ring_bands, `doc/design.md`, Energy); the CTLE takes 1.39 mW at ff against 0.87 mW at tt, because its replica-biased tail grows as 1/rspread (`benches/ctle/design.py`).

The loop's proportional step Kvco · I_unit · R is 10.0, 9.5 and 10.3 MHz at tt, ss and ff, and R·C / T_ring is 12.8, 18.4 and 8.2 (lane bench at the lock point, parameters from transistors). The ring holds its band over temperature (`doc/design.md`), with 4.0 GHz in band 3 at tt and ff and band 4 at ss. Cold lock takes 4.62, 3.45 and 4.67 µs on the model, over the plan's 3.2 to 4.2 µs at tt and ff but within the 5 µs stretch row. The CI run before the ring's energy change, whose band map moved by under 0.05 %, locked in 3.47 µs at tt; in this run the model's FLL took three windows there (the model's lock log), and we have not traced the extra 1.15 µs further. In the logic bench, the FLL takes two windows at tt and three with the ss and ff gains from 6.3 % off.

## Plots

| Plot | What it shows |
|---|---|
| `doc/plots/channel_loss.png` | the channel's differential loss |
| `doc/plots/ctle_eye_tt.png` | the CTLE output eye at tt, transistors |
| `doc/plots/training_trace.png` | a cold lock at tt on the model: band, count error, vctrl and vcap, lock and pd_en against time |
| `doc/plots/bathtub.png` | the model's BER estimate at tt against the data samplers' phase offset from the lock point |

`make plots` makes them all and installs matplotlib when it is missing.

## Speed

The link model simulates about 3.3e5 to 5.0e5 bits a CPU second (`cdr_model` lock, relock and jtol at tt, each printing its own rate), so a 100 µs run takes a few CPU seconds. The model bench spends most of its time in the characterisation, 600 to 970 CPU seconds a corner in the CI run on 80f9225, of which the ring table takes the most and the signal detector's bench about 200 seconds.

The transistor lane cost 5.45 CPU seconds a simulated bit at tt before this change and 2.21 after (a whole lane at tt from band 3, `python3 benches/lane.py --corner tt --start 3 0.3811`, 402 bits simulated, with other runs sharing the eight cores, so these CPU times can be off by 20 to 40 %). Each corner of the TX's PWL edges was a breakpoint, which more than doubled the lane's time points, and B sources with the same corners set none. `.options noinit` and `set norefvalue` took the log from 358 kB to 1 kB, and `set wr_singlescale` halved the data file. Steps above 1 ps stop with "timestep too small" (`doc/failures/lane-step-above-1ps.md`), and looser tolerances saved 5 % at most, so the lane misses its aim of 1 CPU second a bit. The change moved the tt margin by 3.7 mV because the bang-bang loop dithers differently on a different time grid (`doc/failures/lane-margin-time-grid.md`). A lane bench run, characterisation included, took 1400, 1180 and 1690 CPU seconds at tt, ss and ff (`link.py lane`).

`.ci/run` on a clean clone of 80f9225 took 82 minutes on the eight cores, with one ring_bands run outside CI sharing them for its first 40 minutes. The spec group took 61 minutes of it and the three faults 21.

## Commands

| Command | What it does |
|---|---|
| `make lane` | the main job at the typical corner: characterises every block, trains the logic on the model, then runs the lane on transistors from the logic's band and vcap, and prints its figures |
| `make test` | the unit tests, the model's build and the whole sign-off run, `signoff run signoff/cdr.toml` |

`.ci/run` installs what the tests use and calls `make test`. The project needs the `signoff` command on the machine, with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator 5.046, Icarus Verilog 13 and Yosys with `read_slang`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other targets: `make model` (the link model), `make link-model` (the model bench alone), `make logic` (the logic bench), `make model-params` (regenerates `model/tt.params`, about 8 CPU minutes), `make rtl-check` (Yosys, no latch), `make reset-test` (Icarus), `make logic-smoke` (the logic around a behavioural ring in Icarus, a design aid), `make lane-behavioural` (every block behavioural, from `benches/behavioural/`), `make lane-corners` (ss and ff), one target for each block bench (`channel`, `ring-bands`, `ctle-eye`, `sampler`, `sampler-offset`, `loop-blocks`, `deser`, each with `CORNER=`), `make tables` (the gm/ID and delay tables in `doc/tables/`), `make plots`, and two sweeps outside CI whose results are recorded in `doc/`: `make crossed-corners` (each block's shortest bench at the crossed corners, `doc/corners.md`) and `make wire-loads` (every margin at wire_scale 1 and 2 at tt, ss and ff, `doc/wire_loads.md`).

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, and the lane top `cdr_lane.sp` |
| `rtl/` | the logic, one SystemVerilog module a file |
| `model/` | the C++ link model around the Verilated logic, and `tt.params` |
| `benches/` | the sign-off command benches, block design benches, `logic/` with the Icarus benches, and `rxbench/` with the measurement code |
| `benches/behavioural/` | behavioural versions of every block, used to close the lane before the transistor blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the model's parameter reading and the logic checks; `cases/` with their inputs and `faults/` with the deliberate test bugs |
| `doc/` | the design notes, the design review, design failures, tables and plots |
