# 16 Gb/s quarter-rate CDR receiver on ASAP7

This is the receive lane of a retimer's host port: a 16 Gb/s NRZ quarter-rate bang-bang clock and data recovery from the pads to a 32-bit word at 500 MHz, on ASAP7 LVT FinFETs at 0.7 V. A four-stage differential ring at 4 GHz gives eight phases half a UI apart, and each phase clocks a StrongARM sampler directly, so the oscillator itself retimes and demultiplexes the data. There is no full-rate clock anywhere. Four samplers take data and four take edges. Their Alexander decisions, gated by transitions, drive a V/I converter into a series-RC filter on the ring's control line. A 4:16 transistor deserialiser hands 16-bit words at 1 GHz to the logic, which makes the 32-bit word, picks the ring's band, runs the FLL and the wake-up sequence, takes lock from the ring's frequency against the reference whatever the traffic, and checks PRBS7 as a test feature. Every analog block is hand-written SPICE on the kit's devices, and the logic is SystemVerilog, routed by the kit's stock OpenROAD flow. The technique follows the quarter-rate CDR of "A 40-Gb/s CMOS transceiver for SONET OC-768" (research project report, section 3, Design and fabrication methods).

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

The figures come from the release run of the sign-off command, `signoff run signoff/cdr.toml --release` on e424174, which runs every bench below at tt, ss and ff and ended SIGNOFF PASS. `doc/datasheet.md` gives them with the pins, the operating conditions and the plots. The run column names the bench and corners, and whether the figure comes from transistors or from the C++ link model, whose parameters the same bench characterised at that corner. Every run uses fixed seeds.

| Row | Limit | Figure | Run |
|---|---|---|---|
| channel_loss | 5.9 to 6.1 dB | 6.0008 dB | channel, tt (channel model) |
| channel_pulse | at most 5 % | 0.0385 % | channel, tt (channel model) |
| lane_prbs_tt | 0 errors | 0 errors | lane, tt, transistors |
| lane_bits_tt | at least 254 bits | 256 bits | lane, tt, transistors |
| lane_prbs | 0 errors | 0, 0, 0 errors | lane, tt, ss, ff, transistors |
| lane_bits | at least 254 bits | 256, 256, 256 bits | lane, tt, ss, ff, transistors |
| energy_tt | at most 1.2 pJ/bit | 0.164 pJ/bit | lane, tt, transistors |
| margin_agreement | at most 20 % | 2.51, 1.08, 7.51 % | lane, tt, ss, ff, model against transistors |
| ctle_eye_ss | at least 80 mV | 345.3 mV | ctle_eye, ss, 127 bits, transistors |
| sampler_resolve_ss | at most 60 ps | 44.9 ps | sampler, ss, transistors |
| sampler_offset | at most 20 mV | 15.7, 17.2, 14.7 mV | sampler_offset, tt, ss, ff, 30 seeds each, every die from a supply ramp, sigma 4.8, 5.2, 4.6 mV, transistors |
| phase_spacing | at most 5 ps | 3.39, 2.97, 3.98 ps | clock_phases, tt, ss, ff, 12 seeds each, sigma 0.59, 0.50, 0.72 ps, transistors |
| band_reach | at most 2 % | 0, 0, 0 % | ring_bands, tt, ss, ff, transistors |
| ring_fmax | at most 8.8 GHz | 6.94, 6.14, 7.62 GHz | ring_bands, tt, ss, ff, transistors |
| relock | at most 2 µs | 0.446, 0.446, 0.446 µs | model relock, the worst over idles of 10 ns to 50 µs of both kinds, tt, ss, ff, model |
| cold_lock | at most 20 µs | 4.76, 4.75, 4.82 µs | model lock, tt, ss, ff, model |
| logic_bench | 0 failures | 0 failures | logic, tt, model |
| logic_cases | at least 6 cases | 23 cases | logic, tt, model |
| logic_reset | 0 outputs | 0 outputs | logic, Icarus |
| flow_violations | 0 violations | 0 violations | flow, routed logic |
| flow_setup_slow | at least 0 ns | 0.0243 ns | flow, slow corner, 5 % derate, routed logic |
| flow_hold_slow | at least 0 ns | 0.0318 ns | flow, slow corner, 5 % derate, routed logic |
| flow_setup_fast | at least 0 ns | 0.1657 ns | flow, fast corner, 5 % derate, routed logic |
| flow_hold_fast | at least 0 ns | 0.0155 ns | flow, fast corner, 5 % derate, routed logic |
| cold_lock_stretch (stretch) | at most 5 µs | 4.76, 4.75, 4.82 µs | model lock, tt, ss, ff, model |
| jtol_stretch (stretch) | at least 0.3 UIpp | 10.9, 7.85, 16.0 UIpp | model jtol, tt, ss, ff, model estimate |
| ber_estimate (stretch) | at most -12 | -271, -123, -760 | model jtol, tt, ss, ff, model estimate |
| logic_energy (stretch) | at most 0.5 pJ/bit | 0.242 pJ/bit | flow, typical Liberty, clk1g at 1 GHz, des_data toggling half the cycles, routed logic |
| held_band (the project's) | 0 % | 0, 0, 0 % | ring_bands, tt, ss, ff, transistors |
| sigdet_assert (the project's) | at most 20 ns | 1.94, 1.98, 1.75 ns | sigdet, tt, ss, ff, transistors |
| sigdet_assert_1010, _1100 (the project's) | at most 20 ns | 2.99, 3.31, 2.62 and 2.07, 2.13, 1.85 ns | sigdet, tt, ss, ff, each pattern through the channel from silence, transistors |
| sigdet_release (the project's) | at most 20 ns | 9.68, 12.59, 6.70 ns | sigdet, tt, ss, ff, the worse of two silent inputs, transistors |
| sigdet_threshold_min, _max (the project's) | 30 to 100 mV | 64.5, 60.5, 69.5 mV | sigdet, tt, ss, ff, transistors |
| sigdet_hysteresis (the project's) | at least 5 mV | 14, 11, 17 mV | sigdet, tt, ss, ff, transistors |
| sigdet_mismatch_silent, _assert, _release (the project's) | 0 dies each | 0, 0, 0 dies each | sigdet_mismatch, tt, ss, ff, 20 seeds each, transistors |
| sigdet_mismatch_threshold_min (the project's) | at least 30 mV | 41.4, 34.2, 45.3 mV | sigdet_mismatch, tt, ss, ff, mean - 3 sigma, sigma 7.89, 8.65, 7.99 mV, transistors |
| sigdet_mismatch_threshold_max (the project's) | at most 100 mV | 88.7, 86.1, 93.3 mV | sigdet_mismatch, tt, ss, ff, mean + 3 sigma, transistors |
| ctle_offset_recovery (the project's) | at most 200 ns | 95.5, 137.4, 61.9 ns | ctle_offset, tt, ss, ff, transistors |
| ctle_offset_wander (the project's) | at most 20 mV | 5.54, 4.05, 7.77 mV | ctle_offset, tt, ss, ff, transistors |
| energy_budget (the project's) | at most 0.25 pJ/bit | 0.164, 0.121, 0.228 pJ/bit | lane, tt, ss, ff, transistors |
| cold_lock_prbs31 (the project's) | at most 20 µs | 4.76, 4.75, 4.82 µs | model lock with PRBS31 from the start, tt, ss, ff, model |
| hold_prbs31_errors, _drops, _fails (the project's) | 0 each | 0, 0, 0 each | model hold, 1 ms of PRBS31 after lock at +200 and at -200 ppm, tt, ss, ff, model |
| hold_prbs31_bits (the project's) | at least 3.1e7 bits | 3.2e7 bits at each corner | model hold, the two runs added up, model |
| relock_prbs31 (the project's) | at most 2 µs | 0.354, 0.446, 0.446 µs | model relock with PRBS31 resuming, the worst over idles of 10 ns to 50 µs of both kinds, tt, ss, ff, model |

The rows with doubled wire loads are printed beside these: the lane keeps 0 errors at every corner with wire_scale 2 and draws 0.166 pJ/bit at tt, the eye at ss is 346.8 mV, the sampler resolves in 50.3 ps at ss, the phase spacing at ss is 2.99 ps and the band reach 0 %. `doc/plots/wire_loads.png` shows each such margin from the release run, and `doc/wire_loads.md` gives every margin at wire_scale 1 and 2 from the run on 80f9225.

The sampler offset bench starts each die from a 2 ns ramp of every supply from zero and holds the clock low for 0.5 ns more. Run alone at tt, ss and ff it gave 15.676, 17.236 and 14.736 mV, against 15.675, 17.240 and 14.736 mV from the bench before, which started each die at full supply.

`signoff/pending` holds what isn't built yet: the ring's mismatch bench, a start from a supply ramp for the detector's mismatch dies (now from a `.nodeset` of the nominal cell's silent state) and the phase-spacing dies (now from `.ic` on the ring's phases), the margin under PRBS31 against PRBS7 (the design review's findings 15 to 17), and the 8 Gb/s burst mode.

## Lock

The host's traffic is scrambled, so nothing in the lock decision reads the payload. While the PD runs, the logic times the ring against the 125 MHz reference: a 32-tick window within 2 half counts of its target enters LOCKED, and in LOCKED a 64-tick window more than 2 half counts off (0.2 % some of the time, 0.29 % always) sends the lane back to the FLL. Repeated words end LOCKED too, a clock pattern's at once and any other after 16 words, so a stuck data path still ends in FAIL. The PRBS7 checker counts errors into its register as a test feature, and the control register's checker_lock bit makes it a lock criterion again (`doc/design.md`, Logic). The model counts errors against the bits the TX sent, aligned by correlation, and lock is the first time after which no delivered bit differs from the one sent, with the lock flag set, for the rest of a run of at least 10 µs.

Cold lock takes 4.76, 4.75 and 4.82 µs at tt, ss and ff on PRBS7 and on PRBS31. Over 1 ms of PRBS31 after lock, at +200 and at -200 ppm, the lane keeps its lock flag and delivers 16 million bits a run with none in error at every corner. Relock is the worst over idles of 10 ns, 20 ns, 50 ns, 200 ns, 1 µs, 10 µs and 50 µs, with the TX at its common mode and held at one level: 0.446 µs at each corner with PRBS7 resuming, and 0.354, 0.446 and 0.446 µs with PRBS31. An idle shorter than the detector's release (6.7 to 12.6 ns over the corners) can leave lock up, and after a longer one IDLE goes back to TRACK as soon as sig_det is steady, because the ring was locked before it (`doc/failures/seq-idle-fll-window.md`). With PRBS7 the worst is the 1 µs idle at the common mode at every corner: the idle's entry kicks the ring (6 counts at tt), and the FLL's first window in the idle ends just before the data resume, so the FLL pumps the ring back before TRACK. After a held idle the module's coupling capacitors hold the whole level, and the CTLE's input high-pass (0.5 pF and 80 kΩ a side, 41 ns at tt) takes it out ahead of the input pair.

The monitor sees frequency, not phase. A ring that has lost its control within 0.2 % of the data, or a V/I of the wrong sign that locks with the data samplers on the edges, can hold LOCKED with bits in error, and low-frequency jitter that moves the ring 0.2 % drops lock: 91 UIpp at 100 kHz and 15.5 UIpp at 1 MHz at tt (`doc/design_review.rst`, rows 38 and 40). The logic bench runs idles of 10 ns, 100 ns and 1 µs of both kinds, PRBS15 and PRBS31 from the start and from 8 µs in LOCKED at both ppm ends, a ring pushed 0.5 % off either way, which leaves LOCKED 0.40 µs later, the checker_lock bit, and the FLL's pump arithmetic against its equations on 2000 input sets, beside its earlier cases. One miss is listed and doesn't fail the bench: in clock_pattern_fll (seed 141) no PD burst moved the ring more than 0.62 counts during the 6 µs of 1100, so the FLL had nothing to pump and that run doesn't show it holding the ring. Seeds 142 to 146 of the same run pumped once or twice.

The signal detector amplifies each input after AC coupling, holds the larger output's peak, and compares it with a replica of the same chain driven by a DC reference that a resistor divider takes from vdd (`doc/design.md`). It is not clocked, so 1010 and 1100, whose period divides the ring's, assert it like data. Over the specification's mismatch (delvtrand of 15 mV/sqrt(nfin) on every device, 20 seeds, one slow 1100 ramp a die with the path's noise) no die asserts while silent or fails to assert or release at any of the three corners, and its threshold is 65.1 ± 7.9, 60.1 ± 8.7 and 69.3 ± 8.0 mV (one sigma) at tt, ss and ff. The ramp reads about 3 mV above the bisection of the sigdet bench on the nominal cell. The die with the highest threshold asserts on a ramped 8 GHz sine at 131.8, 127.2 and 131.2 mV, against 198, 187 and 171 mV of 1010 at the detector's input through the channel. A review had found the window short at a crossed corner (mean - 3 sigma 28.3 mV at ss with -40 °C); with a wider replica pair and comparator pair it is 33.0 mV there, and at least 33.0 mV at the four crossings of `doc/corners.md`. Still open are the threshold's supply term, the power at ff with 105 °C, and, at ss with the passives at 0.8, a high-threshold die that needs 113 mV of 1010 where the channel brings 100 mV (`doc/design_review.rst`, rows 23, 27 and 28). The logic bench runs the idle cases with the threshold at its mean - 3 sigma and mean + 3 sigma at tt (41.4 and 88.7 mV from `make model-params`), a case where the host sends 1010 and then 1100 after lock, a 6 µs 1100 after lock during which the FLL holds the ring, and a data path stuck at ffff, 0000 and 0f0f, which ends in FAIL.

The BER estimates and the jitter tolerance assume 0.5 ps rms of random jitter at the TX, 0.25 ps rms a period in the ring, and the samplers' noise from `.noise` (1.53, 2.06 and 1.32 mV rms at tt, ss and ff). The model decides without the TX's jitter and the samplers' noise and takes a Gaussian tail of both at each data sample, so the BER is an estimate and not a count. Jitter tolerance is the largest sinusoidal jitter at 10 MHz whose estimate stays at or below 1e-12. The lane on transistors is noiseless and compares 256 bits, which proves no low error rate.

The transistor lane starts from the band and vcap that the logic left at lock on the model at the same corner: band 3 at 0.381 V at tt, band 4 at 0.327 V at ss and band 3 at 0.304 V at ff. pd_en rises 1.5 ns into the run, and the lane compares the 16 words that follow the first eight after it. The loop starts from an arbitrary phase, and eight words were the fewest after which the margin held within the spread of the later windows at tt, ss and ff from the model's start codes; six, as before, fell 17 mV short at tt (`doc/failures/lane-settle-acquisition.md`). Its smallest sampling margin is 168.4, 153.4 and 136.2 mV at tt, ss and ff, against 164.2, 151.8 and 146.4 mV in the model's replay of the same bits, and 165.9, 149.7 and 132.0 mV with wire_scale 2 (release run on e424174). Before the committed decks and the subcircuits it was 163.5, 149.0 and 134.0 mV. The cells' flat devices are the same, and the lane from the earlier start point at tt (band 3, 0.38074 V) on the new cells gave 163.46 mV as before; the characterisation's V/I currents now differ in the seventh digit, which moves the model's lock to 0.38081 V, and the decks write numbers an ulp apart, so the bang-bang loop takes another path. sig_det rose 2.55, 2.58 and 2.36 ns into the run and stayed high over the compared bits at every corner. The lane draws 0.164, 0.121 and 0.228 pJ/bit at tt, ss and ff, within the plan's 0.25 pJ/bit, which the project's row energy_budget now holds at every corner. The ring was scaled to three quarters of its width for it, with the same band map, and draws 1.46, 1.12 and 1.94 mW at 4 GHz (ring_bands, `doc/design.md`, Energy); the CTLE takes 1.39 mW at ff against 0.87 mW at tt, because its replica-biased tail grows as 1/rspread (`benches/design/ctle_design.py`).

The loop's proportional step Kvco · I_unit · R is 10.05, 9.46 and 10.29 MHz at tt, ss and ff, and R·C / T_ring is 12.8, 18.4 and 8.2 (lane bench at the lock point, parameters from transistors). The ring holds its band over temperature (`doc/design.md`), with 4.0 GHz in band 3 at tt and ff and band 4 at ss. Cold lock takes 4.76, 4.75 and 4.82 µs on the model, over the plan's 3.2 to 4.2 µs at every corner but within the 5 µs stretch row, because the model's FLL takes three windows at every corner (the model's lock log), and the lock monitor's first window takes 0.14 µs more than the 64 clean checker words it replaced. At ss the FLL once took two, for 3.45 µs. The cheaper ring table moved the point of band 4 at 0.1 V by 0.10 % at ss, and the model on this run's ss parameters with the old ring table put back locks in 3.45 µs in two windows, so the FLL's window count turns on a 0.1 % change of the ring (`doc/failures/fll-window-ring-table.md`). In the logic bench it takes three windows at tt, and three with the ss and ff gains 6.3 % off.

## Logic timing

`flow/flow.sh` takes `rtl/` through the kit's stock OpenROAD flow on asap7 LVT to a routed block of 8091 cells and 1025 µm², 0 detailed-route violations. clk1g is constrained at 455 ps, a quarter of the ring's 8.8 GHz limit, because band search and band override run the logic from whatever band the ring is in, and ref_clk at 8000 ps, with a 5 % derate. The report times the routed netlist with its parasitics at the slow and at the fast corner, one at a time. The figures are those of the CI run on b832673.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (SS Liberty) | 24.3 ps | 31.8 ps |
| fast (FF Liberty) | 165.7 ps | 15.5 ps |

The band search, the FLL, the lock monitor, the sequencer and the PRBS7 checker step on alternate cycles, and the paths between their registers get two cycles. `make rtl-check` proves, with Yosys's SAT solver, that each of their 709 register bits holds its value while the step is low. Every other path keeps one cycle. The FLL's pump length used to take four cycles' worth of arithmetic in one step, and now cdr_pump works it out one adder a step, with the same lengths as before (`doc/failures/logic-fll-arithmetic-timing.md`). The routed logic takes 3.87 mW at tt with clk1g at its working 1 GHz, 0.242 pJ/bit, with des_data toggling half the cycles and every other input quiet. The flow's own `make lvs` fails as installed, so it isn't run.

## Plots

`doc/datasheet.md` shows every plot: the channel loss, the CTLE eye at tt, the bathtub, the training trace, the band map, the wire-load margins and the jitter tolerance from 1 to 400 MHz at every corner. `make plots` makes them all from the design as it stands, and installs matplotlib when it is missing. It runs the eye bench at tt itself, and characterises ss and ff parameters into `build/plots/` for the band map and the jitter tolerance whenever a cell or a bench is newer than they are; the tt plots take the committed `model/tt.params`. The band map's ring curves come from that characterisation, whose ring part took 53 CPU s at ss against 150 for the sign-off bench `ring_bands`. The wire-load plot reads the report of a whole sign-off run (`build/signoff/cdr/report.json` and its `spec/values.csv`) and stops `make plots` with a plain message when the report is missing or any input it lists has changed since, so it runs last. The plots in the tree are those of `make plots` on c530c73, after the release run on e424174, whose report the wire-load plot read; it took 8.5 minutes with both parameter files made. The wire-load plot was drawn again from the same report by `benches/plots/plot_wire_loads.py` as committed in 51d6d7c, which gives a count row met at 0 its own axis.

On 525bd22 `make plots` took 8.1 minutes (14.2 CPU minutes) with two ngspice runs at a time when it made both parameter files: 135 s for the ss parameters, 180 s for ff, 73 s for the eye bench, 91 s for the 42 jitter-tolerance runs, and seconds for the plots themselves. With the parameters up to date it takes under three minutes. At ff the jitter tolerance at 10 MHz is 17.2 UIpp, above the model's default search ceiling of 16 UIpp, which is why the sign-off row jtol_stretch reads 16.0 there. The curve is uneven below about 6 MHz, where the lock monitor bounds it (`doc/design.md`, Logic).

## Speed

`.ci/run` on a clean clone of 18ec9ed took 27.6 minutes (1654 s) on the eight cores with nothing else running: 1080 s for the spec group and 479 s for the four faults, the rest for the installs, the 682 unit tests (92 s) and the model's build. The whole run spent 10837 CPU seconds (181 CPU minutes), so a machine with fewer cores takes longer in proportion, and its values.csv holds the same figure for every row and corner as the release run. The runs on 51d6d7c and 65a8201 took 28.3 and 27.6 minutes with SIGNOFF PASS, and the CPU table below is from 65a8201. The release run, `signoff run signoff/cdr.toml --release -j 16` on e424174, spent 1168 s in the spec group and 480 s in the faults, and ended SIGNOFF PASS. The flow took 1359 CPU s in the spec group, beside the lanes, and the flow_units fault runs it again with the periods in ns, which timing repair works on within its bound of 300 iterations a call. An earlier run took 50 minutes because sign-off ran the flow at each of the three corners for the stretch row logic_energy, which names no corner; the corners of one sign-off run now share one flow run, at the lanes' priority.

The lanes set the pace of the rest. Each transistor lane simulates 25.65 ns (pd_en at 1.5 ns, eight words to acquire, sixteen compared), at 20 to 24 CPU seconds a nanosecond, and nothing in it can be shared between runs. So every bench but the lane and the flow runs at nice 10, and sign-off keeps 16 runs going at once (`-j 16` in the Makefile): the lanes keep their cores, the other runs share what is left, and they take the whole machine once the lanes end. Starting every run at once was slower (`doc/failures/ci-all-runs-at-once.md`). Each bench keeps up to four ngspice runs going at once (`RUNS_AT_ONCE` in `benches/rxbench/spice.py`), and the link characterisation runs its parts side by side. The figures that each of these savings moved are in the failure notes `ring-parts-first-window.md`, `ring-step-ff-solver.md`, `sigdet-threshold-stop.md`, `fll-window-ring-table.md` and `lane-settle-acquisition.md` under `doc/failures/`.

CPU seconds of each run in the CI run on 65a8201, as each bench printed them (`cpu_s`, or for the lane the characterisation's and the transistor lane's own figures, for the model its characterisation's, and for ring_bands its closing line):

| Bench | tt | ss | ff | tt ×2 | ss ×2 | ff ×2 |
|---|---|---|---|---|---|---|
| channel | 1 |  |  |  |  |  |
| lane | 142 + 493 | 136 + 456 | 186 + 513 | 146 + 451 | 135 + 414 | 155 + 468 |
| model | 154 | 148 | 202 |  |  |  |
| ring_bands | 128 | 129 | 139 | 124 | 125 | 134 |
| clock_phases | 147 | 128 | 171 |  | 120 |  |
| ctle_eye |  | 73 |  |  | 70 |  |
| sampler |  | 11 |  |  | 10 |  |
| sampler_offset | 46 | 48 | 46 |  |  |  |
| ctle_offset | 29 | 28 | 28 |  |  |  |
| sigdet | 79 | 82 | 79 |  |  |  |
| sigdet_mismatch | 138 | 136 | 155 |  |  |  |
| logic | 30 |  |  |  |  |  |
| flow | 1359 (one run for the three corners) |  |  |  |  |  |

A ×2 column is wire_scale 2. Beside its characterisation the model bench runs the cold lock, the relock sweep and the jitter tolerance on PRBS7, and the cold lock, the relock sweep and two 1 ms holds on PRBS31, three at a time. In the faults group, vi_swap runs the model bench at the three corners (cold lock 100 µs, so cold_lock fails), sampler_precharge the sampler bench at ss (resolve 250 ps), logic_timeout the logic bench (20 failures) and flow_units the flow (setup slack -3.33 ns at the slow corner, so flow_setup_slow fails). The link model simulates about 8e5 bits a CPU second on this machine (`cdr_model` prints its own rate on every run), so a 1 ms hold takes about 20 CPU seconds.

## Commands

| Command | What it does |
|---|---|
| `make lane` | the main job at the typical corner: characterises every block, trains the logic on the model, then runs the lane on transistors from the logic's band and vcap, and prints its figures |
| `make test` | the unit tests, the model's build and the whole sign-off run, `signoff run signoff/cdr.toml` |

`make lane` takes about 11 minutes at tt, nine of them in the transistor lane, which runs on one core. On 76a43b6 the model's build took 17 s and the rest 626 s on a shared machine (`benches/signoff/link.py lane --corner tt --runs 2`, the same job with two ngspice runs at once in place of four), 722 CPU seconds in all: 153 in the characterisation (79 s of wall time) and 546 in the transistor lane. The lane prints how far it has come on stderr every 5 % of its 25.65 ns, about every 26 s (`lane: 1.29 ns of 25.65 ns (5 %) after 31 s`), and the deser runs and the CTLE eye run do the same.

`.ci/run` installs what the tests use and calls `make test`. The project needs the `signoff` command on the machine, with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator 5.046, Icarus Verilog 13, Yosys with `read_slang`, and OpenROAD, OpenSTA and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` by default). The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Other targets: `make model` (the link model), `make link-model` (the model bench alone), `make logic` (the logic bench), `make model-params` (regenerates `model/tt.params`, with the detector's threshold at mean ± 3 sigma from the mismatch bench at tt; on 411ae5a its characterisation took 349 CPU s), `make rtl-check` (Yosys: no latch, and the step registers hold between steps), `make flow` (the stock OpenROAD flow on the logic, in `build/flow`, about 8 minutes on eight cores), `make reset-test` (Icarus), `make logic-smoke` (the logic around a behavioural ring in Icarus, a design aid), `make lane-behavioural` (every block behavioural, from `benches/behavioural/`), `make lane-corners` (ss and ff), one target for each block bench (`channel`, `ring-bands`, `ctle-eye`, `sampler`, `sampler-offset`, `loop-blocks`, `deser`, each with `CORNER=`), `make tables` (the gm/ID and delay tables in `doc/tables/`), `make plots`, and two sweeps outside CI whose results are recorded in `doc/`: `make crossed-corners` (each block's shortest bench at the crossed corners, `doc/corners.md`) and `make wire-loads` (every margin at wire_scale 1 and 2 at tt, ss and ff, `doc/wire_loads.md`).

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, and the lane top `cdr_lane.sp` |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the OpenROAD flow's configuration, constraints, script and report |
| `model/` | the C++ link model around the Verilated logic, and `tt.params` |
| `benches/` | the sign-off command benches, block design benches, `logic/` with the Icarus benches, and `rxbench/` with the measurement code |
| `benches/decks/` | the benches' ngspice decks, and the parts that several decks share; a bench writes the run's parameters and any generated part (a transmitter's PWL, a vector set) and includes the deck through `spice.run_deck` |
| `benches/behavioural/` | behavioural versions of every block, used to close the lane before the transistor blocks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the model's parameter reading and the logic checks; `cases/` with their inputs and `faults/` with the deliberate test bugs |
| `doc/` | the design notes, the design review, design failures, tables and plots |
