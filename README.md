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

RESULTS_TABLE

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
