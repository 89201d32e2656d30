# 16 Gb/s quarter-rate CDR receiver on ASAP7

This is the receive lane of a retimer's host port: a 16 Gb/s NRZ quarter-rate bang-bang clock and data recovery from the pads to a 16-bit word at 1 GHz, on ASAP7 LVT FinFETs at 0.7 V. A four-stage differential ring at 4 GHz gives eight phases half a UI apart, and each phase clocks a StrongARM sampler directly, so the oscillator itself retimes and demultiplexes the data. There is no full-rate clock anywhere. Four samplers take data and four take edges. Their Alexander decisions, gated by transitions, drive a V/I converter into a series-RC filter on the ring's control line. Every block is hand-written SPICE on the kit's devices. The technique follows the quarter-rate CDR of "A 40-Gb/s CMOS transceiver for SONET OC-768" (research project report, section 3, Design and fabrication methods).

```
 bench TX --- channel ---+ pads    +------+   +------+   8 x StrongARM   d0..3 --> deser 4:16 --> q0..q15, clk1g
 400 mVppd   RLGC 6 dB   | 200 fF  | term |-->| CTLE |--> sampler ------> e0..3 --+      ^ tap 5, c1g0..3
 50 ohm legs @ 8 GHz     | per leg +------+   +------+        ^ clk0..7           |      |
                                                              |                   v      |
           ibias 20 uA -> bias   +--------------+  vctrl  +-------+   +-----+   +----+
                                 | ring 4 GHz   |<--------| R + C |<--| V/I |<--| PD |
                                 | 8 bands      |--> 16 clock buffers, divider /4 (tap 1)
                                 +--------------+
```

## Results

Every figure is from transistors unless it says otherwise. The logic, the model and the flow are not built yet, so the rows that need them are open (see `signoff/pending`).

The run column names the bench and corner. The lane and ring_bands figures come from `python3 benches/lane.py --corner C` and `python3 benches/ring_bands.py --corner C` in the work tree, and the block figures from `signoff sim signoff/cdr.toml BENCH --corner C`; every run uses fixed seeds, so the sign-off run of `make test` runs the same decks.

| Row | Limit | Figure | Run |
|---|---|---|---|
| channel_loss | 5.9 to 6.1 dB | 6.0008 dB | channel, tt (channel model) |
| channel_pulse | at most 5 % | 0.0385 % | channel, tt (channel model) |
| lane_prbs_tt | 0 errors | 0 errors | lane, tt |
| lane_bits_tt | at least 254 bits | 256 bits | lane, tt |
| lane_prbs | 0 errors | 0, 0, 0 errors | lane, tt, ss, ff |
| lane_bits | at least 254 bits | 256, 256, 256 bits | lane, tt, ss, ff |
| energy_tt | at most 1.2 pJ/bit | 0.188 pJ/bit | lane, tt |
| ctle_eye_ss | at least 80 mV | 349.3 mV | ctle_eye, ss, 127 bits |
| sampler_resolve_ss | at most 60 ps | 44.9 ps | sampler, ss |
| sampler_offset | at most 20 mV | 15.7, 17.2, 14.7 mV | sampler_offset, tt, ss, ff, 30 seeds each, sigma 4.8, 5.2, 4.6 mV |
| band_reach | at most 2 % | 0, 0, 0 % | ring_bands, tt, ss, ff |
| ring_fmax | at most 8.8 GHz | 6.95, 6.89, 6.68 GHz | ring_bands, tt, ss, ff |
| held_band (the project's row) | 0 % | 11.0, 11.0, 6.4 % (open) | ring_bands, tt, ss, ff |

The smallest CTLE output at the data samplers' clock edges over the compared bits is 158.3, 128.1 and 94.3 mV at tt, ss and ff, and the lane's energy is 0.143 pJ/bit at ss and 0.256 pJ/bit at ff (lane). With every local wire load doubled, the ss eye is 351.1 mV and the ss resolve time 50.3 ps. A band chosen at one end of the temperature range does not reach 4.0 GHz at the other (held_band, see `doc/design.md`). The model, the logic and the flow are not built, so relock, cold_lock, margin_agreement, phase_spacing and the logic and flow rows are open.

One lane run at tt took 1885 CPU seconds (lane, tt), of which about 5 minutes are the ring characterisation, with three other runs sharing the eight cores. The whole sign-off run runs the lane six times (three corners, and again with doubled wire loads), so CI takes longer than its 30-minute aim.

## Commands

| Command | What it does |
|---|---|
| `make lane` | the lane on transistors at the typical corner; prints its figures |
| `make test` | the unit tests and the whole sign-off run, `signoff run signoff/cdr.toml` |

`.ci/run` installs what the tests use and calls `make test`. The project needs the `signoff` command on the machine, with ngspice 45 and the ASAP7 kit under `$PDK_ROOT`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other targets: `make lane-behavioural` (every block behavioural, from `benches/behavioural/`), `make lane-corners` (ss and ff), one target for each block bench (`channel`, `ring-bands`, `ctle-eye`, `sampler`, `sampler-offset`, `loop-blocks`, `deser`, each with `CORNER=`), `make tables` (the gm/ID and delay tables in `doc/tables/`) and `make plots` (the PNGs in `doc/plots/`).

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, and the lane top `cdr_lane.sp` |
| `benches/` | the sign-off command benches, block design benches, and `rxbench/` with the measurement code |
| `benches/behavioural/` | behavioural versions of every block, used to close the lane before the transistor blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | the design review, design failures, tables and plots |
