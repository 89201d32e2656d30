# Design of the receive lane

The lane takes 16 Gb/s NRZ from the pads and gives a 16-bit word at 1 GHz, which the logic turns into a 32-bit word at 500 MHz. A four-stage differential ring at 4 GHz gives eight phases 31.25 ps apart, and each phase clocks one StrongARM sampler through its own buffer. Samplers at ph0, ph2, ph4 and ph6 take data (d0..d3) and those at ph1, ph3, ph5 and ph7 take edges (e0..e3), so one ring cycle carries four bits and the ring both retimes and demultiplexes the data. Bit 4n + k is d(k) of ring cycle n.

## Blocks

| Block | Ports | What it does |
|---|---|---|
| cdr_bias | ibias vdd vss nbias pbias vcm | Mirrors the bench's 20 µA into 4 µA-a-fin NMOS and PMOS diodes, and gives vcm = 0.65 vdd from a divider |
| cdr_term | padp padn vcm vss | 2 × 50 Ω to vcm, with 2 pF on vcm |
| cdr_ctle | inp inn outp outn nbias vdd vss | One source-degenerated stage with 300 Ω loads. Its tail copies a replica of the load resistor, so the output common mode holds at 0.525 to 0.527 V at tt, ss and ff (`benches/design/ctle_design.py`, transistors). Each input reaches its gate through 0.5 pF with 80 kΩ to a 0.65 vdd divider, a high-pass at about 4 MHz that takes a DC shift at the pads out ahead of the pair (below). nbias is not used |
| cdr_sigdet | inp inn nbias vdd vss sd | Signal detector on the CTLE output. Each input is AC-coupled (4 fF, 1 MΩ) onto a weak-inversion amplifier, whose outputs a source-follower peak rectifier holds. A replica of the amplifier and rectifier, driven by a DC reference taken from vdd by a resistor divider, sets the threshold, and a comparator with a second stage that trips where its two branches meet decides. A switch in the divider gives the hysteresis |
| cdr_sampler | inp inn clk outp outn vdd vss | StrongARM with a 40-fin input pair and a NAND SR latch |
| cdr_ring | vctrl band0 band1 band2 ph0..ph7 nbias vdd vss | Current-starved pseudo-differential ring with skip and keeper inverters. The starving current is mirrored from nbias and scaled by three band stages, and vctrl trims it |
| cdr_clkbuf | in out vdd vss | Two inverters from a ring phase to a sampler clock. Every phase drives two, so taps load the ring like sampler phases |
| cdr_pd | d0..d3 e0..e3 pd_en up0..up3 dn0..dn3 vdd vss | Alexander decisions gated by t(k) = d(k) xor d(k+1), both low without a transition or with pd_en low |
| cdr_vi | up0..up3 dn0..dn3 fll_up fll_dn vctrl nbias pbias vdd vss | Four 4 µA units and one FLL unit. Each unit's current is steered either to vctrl or to a dump node held at vctrl, which keeps leakage and injected charge low |
| cdr_filter | vctrl vctrl_rst vdd vss | 1 kΩ in series with 3.2 pF, a 160 fF ripple cap, and a switch that parks vcap at vdd/2 |
| cdr_div | in c1g0..c1g3 vdd vss | Johnson divide-by-four of ring tap 1, four 1 GHz phases one ring cycle apart |
| cdr_deser | d0..d3 ph c1g0..c1g3 q0..q15 clk1g vdd vss | Re-latches d0 and d1 on ring tap 5, captures one ring cycle on each 1 GHz phase, and registers the word on the falling edge of clk1g |

## Loop

An up decision sources 4 µA into vctrl and a down decision sinks it. Through the 1 kΩ resistor each unit moves vctrl by 4 µA × 1 kΩ = 4 mV while it flows, which at the ring's 2.25 GHz/V at tt (ring_bands, transistors) is a proportional step of about 9 MHz, 0.2 % a decision. The 3.2 pF integrates the same current. The PD has no clock, so for part of each ring cycle a slice sees inputs from two cycles. On random data the up and down parts of that window cancel when data and edge samplers resolve equally fast.

The lane bench holds the FLL pumps off and vctrl_rst low, and starts from the logic's codes on the model (below). The proportional step Kvco · I_unit · R is 10.05, 9.46 and 10.29 MHz at tt, ss and ff at the lock point, and R·C / T_ring is 12.8, 18.4 and 8.2 (link benches in the CI run on ad6c31a, parameters from transistors).

## Temperature

The logic trains the band at one temperature and keeps it while the module warms or cools by up to 145 °C, so at a fixed band and vctrl the ring must stay within what vctrl can correct. A starved ring runs faster hot at a fixed current, and the first ring, whose current was all mirrored from the bench's 20 µA, ran 15 to 28 % faster at 105 °C than at -40 °C. Three quarters of the control current now come from a Vsg/R reference inside the ring: a 20-fin PMOS below threshold holds its Vsg across 20 kΩ, and that Vsg falls by 0.09 V over the range, so the reference current falls by about 30 %. The last quarter still comes from nbias. The whole current falls to about 0.81 of its cold value at 105 °C, which holds the ring within 2.4 to 3.2 % at vdd/2 over the range, and ring_bands prints held_band_error_pct of 0 % at tt, ss and ff (`python3 benches/signoff/ring_bands.py --corner C`, transistors, `doc/failures/ring-held-band.md`). A one-fin start-up device takes the reference out of its zero-current state.

At 25 °C and tt the current is 146 µA as before, so the tt band map, and with it the FLL's curve constants and `model/tt.params`, did not move by more than 0.1 %. The current now scales with 1/rspread, so 4.0 GHz sits in band 4 at ss and band 3 at tt and ff.

## Energy

The plan's budget is 0.25 pJ/bit for the analog lane at every corner. With the signal detector and the input high-pass in, the lane drew 0.264 pJ/bit at ff, where the ring took 2.54 mW at 4 GHz and the CTLE 1.39 mW. The ring's power rises almost linearly with its frequency (0.53 mW/GHz at ff), so nearly all of it charges the ring's own devices and gate loads. We scaled every stage of the ring to three quarters (72-fin starving devices and switches, 54-fin skip and 36-fin keeper devices) and its gate loads from 192 to 140 fins, which keeps the clock buffers' fixed input in the same share of each node, and halved the two bias legs that set the starving gates (24-fin diodes at half the current, the same gate voltages). The band map moved by less than 0.05 % at tt, ss and ff, so the FLL's curve constants hold. At 4 GHz the ring now draws 1.46, 1.12 and 1.94 mW at tt, ss and ff (ring_bands), and the lane at ff draws 0.226 pJ/bit (`python3 benches/signoff/link.py lane --corner ff`, transistors, 0 errors in 256 bits).

The smaller devices carry more mismatch. Phase spacing over the twelve seeds grew from 3.17, 2.66 and 3.61 ps to 3.39, 2.97 and 3.98 ps at tt, ss and ff (clock_phases, against 5 ps), and the seeds' rings at the nominal setting now spread from 3.19 to 5.29 GHz at ff, which the band search and the loop take out. The ring's random jitter, which the model takes from a phase-noise figure of merit, rises from 0.2 to 0.25 ps rms a period.

## Idle and resume

After a static idle the module's coupling capacitors hold the level that the host left, and the data resume shifted by up to about 0.2 V at the pads. The CTLE takes that shift out ahead of its input pair: each pad drives its gate through 0.5 pF, with 80 kΩ to a 0.65 vdd divider, a high-pass of 41 ns at tt (60 ns at ss and 26 ns at ff) with no DC residue. A shift that reached the pair would turn one side nearly off (`doc/failures/ctle-offset-output-side.md`). The ctle_offset bench holds the recovery from a 200 mV shift to 200 ns and the wander that PRBS7's own low-frequency content causes to 20 mV, and the link model carries the high-pass as offset_tau and offset_gain behind the coupling capacitors.

The signal detector sits on the CTLE output beside the samplers. Each input is AC-coupled (4 fF into 1 MΩ, 5.3 ns) onto an NMOS pair at 0.2 µA a fin with 1.5 kΩ of degeneration and 25 kΩ loads, a gain near 3.3 with a pole near 5 GHz, and two source followers onto a held node take the larger of its outputs, so vsig follows the peak amplitude. A replica of the amplifier, with its resistors scaled to 64/24 of the current, and of the followers is driven by a DC difference of 29 mV that a resistor divider takes from vdd, and a comparator decides whether vsig is above the replica's vrep. A peak rectifier reads an amplifier's offset as amplitude, which is why the amplifiers' tails are resistors. The replica's offset goes into the threshold at about twice, and mismatch on its pair alone gave 5.4 mV of the 9.3 mV spread at tt (design runs alone on the cell before, transistors), so the pair has 128 fins at half the signal pair's density, with its tail resistor raised to hold the current; the comparator's pair has 512 fins. The comparator's first stage has a mirror load whose output trips an inverter far from balance, so a second stage compares that output with a copy of the diode side and trips where they meet. The replica's follower runs at 0.73 of the signal side's density, a term of nUt ln 1.375 that grows with temperature, sized so that the nominal threshold at tt reads the same at -40 and 105 °C (66.0 and 65.6 mV on the mismatch bench's ramp, `python3 benches/signoff/sigdet_mismatch.py --nominal --corner tt --temp T` on 1d56164, transistors). The threshold is 64.5, 60.5 and 69.5 mV at tt, ss and ff, mostly from the supply, and a PMOS switch shorts 11.8 kΩ of the divider while sd is high, 11 to 17 mV of hysteresis (sigdet bench in the CI run on 1d56164, transistors). Over the specification's mismatch the threshold is 65.1 ± 7.9, 60.1 ± 8.7 and 69.3 ± 8.0 mV (one sigma; sigdet_mismatch, same run), and over four crossed corners mean - 3 sigma stays at 33.0 mV or more (`doc/corners.md`). The detector is not clocked, so patterns whose period divides the ring's (1010, 1100) assert it like any data, within 3.3 ns (same run; `python3 benches/signoff/sigdet.py --corner C`, transistors), but its amplifier's pole makes 1010 need about 1.6 times the amplitude of 1100, which leaves a high-threshold die short of a 1010 from silence at ss with the passives at 0.8 (`doc/design_review.rst`, row 27). sd drives the logic's synchroniser through 1 fF of route, and the logic enables the PD only while sig_det is high.

Over the specification's mismatch (delvtrand of 15 mV/sqrt(nfin) on every device, 20 seeds, one slow 1100 ramp a die with the path's noise) no die asserts while silent or fails to assert or release at any of the three corners (sigdet_mismatch in the release run on e424174). Its ramp reads about 3 mV above the sigdet bench's bisection on the nominal cell. The die with the highest threshold asserts on a ramped 8 GHz sine at 131.8, 127.2 and 131.2 mV at tt, ss and ff, against 198, 187 and 171 mV of 1010 at the detector's input through the channel. A review had found the window short at a crossed corner (mean - 3 sigma 28.3 mV at ss with -40 °C), and with the wider replica and comparator pairs it is 33.0 mV there. Still open are the threshold's supply term, the power at ff with 105 °C, and a high-threshold die at ss with the passives at 0.8 that needs 113 mV of 1010 where the channel brings 100 mV (`doc/design_review.rst`, rows 23, 27 and 28).

Each die of the sampler offset bench starts from a 2 ns ramp of every supply from zero, with the clock held low for 0.5 ns more. The detector's mismatch dies still start from a `.nodeset` of the nominal cell's silent state, and the phase-spacing dies from `.ic` on the ring's phases, which `signoff/pending` lists.

## Logic

The logic in `rtl/` runs on clk1g and the bench's 125 MHz reference, and nothing else. The 16:32 gearbox, the window counter and the pump timer run every clk1g cycle, and the sequencer, the band search, the FLL's decisions and arithmetic, the lock monitor and the PRBS7 checker step on alternate cycles (`word_valid`). The reference crosses into the clk1g domain as a toggle through two flops, and every time-out counts its ticks (8 ns), so a ring in the wrong band can't stretch them.

| Module | What it does |
|---|---|
| cdr_logic | Top: wires the blocks below and the watchdog's overrides onto band, fll_up, fll_dn, pd_en and vctrl_rst |
| cdr_gearbox | 16:32, first bit received in word bit 0 |
| cdr_counter | Every cycle: the reference synchroniser, the window counter in half counts and the pump timer |
| cdr_freq | Band search with vctrl parked on 32-tick windows (target 256 counts), then the FLL on 128-tick windows (target 1024, one count is 0.1 %), and the lock monitor on 32- and 64-tick windows while the PD runs |
| cdr_pump | The FLL's pump length, a step at a time |
| cdr_seq | RESET, BIAS_WAIT, BAND_SEARCH, FLL, TRACK, LOCKED, IDLE, FAIL |
| cdr_watchdog | On ref_clk: when clk1g stops for 8 ticks it forces the pumps and pd_en off, vctrl parked and band 4 |
| cdr_prbs7 | Self-synchronising PRBS7 checker on the 32-bit word, with a saturating error count, a test feature |
| cdr_regs | Control and status registers on ref_clk |

The registers sit on ref_clk, because that clock runs whatever the ring does.

| Address | Register | Bits |
|---|---|---|
| 0 | control | [0] enable (reset 1), [1] band override, [4:2] override band, [5] checker_lock |
| 1 | status | [0] lock, [1] cal_fail, [5:2] sequencer state, [8:6] band |
| 2 | errors | PRBS7 error count; a write clears it |

The band search is a binary search on whether a band's count lies above the target, which keeps every count it takes. Its three probes end on the two bands beside the target, both measured, and a fourth window measures band 0 where it is a candidate. It then chooses the band whose count lies nearest 256. A binary search that kept the highest band below the target could end on a band that needs vctrl past the V/I's compliance while its neighbour needed almost nothing. When the nearest count is more than 25 counts (9.8 %) off, no band reaches the reference: the sequencer goes to FAIL with cal_fail set, the pumps off and vctrl parked. The band search times out after 200 ticks (1.6 µs), against about 152 for the longest search.

The FLL pumps fll_up or fll_dn between windows for a time proportional to the count error. Its gain, Kvco over C, spreads by about three over the corners, so the first pump is a fixed 1.2 clk1g cycles a count and the count change it causes gives the gain for the next pump (a secant step). Because the ring's f(vctrl) flattens away from mid-range, a pump that carries on outwards is stretched for the part past the curve's bend, whose place follows from the measured gain, and a pump that comes back is shortened by 1/64 (`doc/failures/fll-secant-curve.md`). A window within ±1 count is in range. A pump that moves the count by less than one count while the error is eight or more means vctrl sits at a rail, which ends in FAIL outside IDLE.

The pump length is error × gain × the window's mean count over the gain's, rounded, with the curve's correction. cdr_pump works it out with shift-and-add products, a shift-and-add multiply and a ten-step restoring divide, so that no step holds more than one adder, and a pump starts about 47 steps (94 ns) after its window ends. On 2000 input sets across the FLL's range it gives the same lengths as the equations (`benches/rxbench/pump_check.py`, the logic bench's case pump_lengths).

In TRACK pd_en is high while the synchronised sig_det is high and no two successive words are equal. It drops within two clk1g cycles of either and comes back after four words with transitions.

Lock reads only the loop, never the payload, because the host's traffic is scrambled and the PRBS7 checker is a test feature. While the PD runs in TRACK, the frequency counter times the ring against the reference on a 32-tick window (target 512 half counts). A ring locked to data within 200 ppm of the reference reads within one half count, so a window within 2 half counts enters LOCKED and one more than 2 off ends the attempt. In LOCKED the windows are 64 ticks long (1024 half counts), and one more than 2 half counts off sends the lane back to the FLL, which measures the ring again before TRACK. That reads a ring 0.2 % off some of the time and one 0.29 % off always, under the PD's pull-in of about 0.46 %, while the dither of a locked loop moves a window's count by far less than a half count. A monitor verdict counts only for a window that the present state asked for. A loop with a working PD either holds its phase or slips at more than its pull-in, so it can't sit in between. Within 0.2 % of the data a ring that has lost its control slips bits while LOCKED holds, and a V/I of the wrong sign locks with its data samplers on the edges (`doc/failures/seq-checker-lock.md`). The early and late decisions that would show both aren't in the logic yet. The monitor also bounds the jitter tolerance at low frequencies, where sinusoidal jitter moves a window's count: 91 UIpp at 100 kHz, 32.9 UIpp at 300 kHz and 15.5 UIpp at 1 MHz at tt (`cdr_model jtol --sj-hz F --seed 33` on model/tt.params with the logic of 4e7f2fb, model), against 11.05 UIpp at 10 MHz.

Repeated words end LOCKED too: a clock pattern's (1010 or 1100, repeating every 4 bits) at once, and any other after 16 words, as a stuck data path gives. Scrambled data repeat a word about once in 65536 and clear quiet four words later, so a locked loop never gets near either. With the checker_lock bit set, TRACK also waits for 64 error-free words from the PRBS7 checker, and in LOCKED each errored or edgeless word adds 16 to a score that each clean word takes 1 off, so at 128 the lane goes back to TRACK, as a bench that sends PRBS7 may want. A TRACK attempt lasts 256 ticks (2 µs) and ages only while sig_det has been steadily high, except while the words repeat with edges every 4 bits, as a host's clock pattern (1010 or 1100) gives at any sampling phase, so such a pattern can't use up the attempts while a data path stuck at any other word still fails, and the third failed attempt ends in FAIL. While the words repeat in TRACK the FLL runs in the PD's place, and the PD comes back a step after it stops, so a long clock pattern leaves the ring on the reference. A repeated word never counts toward the checker's 64 clean words, since the checker passes all zeros. sig_det falling in TRACK or LOCKED sends the sequencer to IDLE, where the FLL keeps the ring on the reference and a rail is no failure. It goes back to TRACK once sig_det has been high for 64 cycles and the ring is known to be within the PD's pull-in: from lock before the idle, an FLL window in range, or a pump on the measured gain for an error of 24 counts or less. At idle entry the samplers' offsets pump vctrl until pd_en drops, which can kick the ring 20 counts at ff, and the PD pulls a ring in from that on the model. Where it doesn't, TRACK's first window reads far and sends the lane to the FLL, and a short window, an FLL window with its pump and another short window come to about 1.6 µs. An FLL window out of range in the idle makes the ring unknown again. So after an idle that kept the band, TRACK doesn't wait out an FLL window that began with the idle (`doc/failures/seq-idle-fll-window.md`). Clearing and setting the enable bit leaves FAIL.

The logic goes through the kit's stock OpenROAD flow on asap7 LVT (`flow/flow.sh`, run by `make flow` and by sign-off's flow bench). Synthesis is at the slow corner, and timing repair and the report at the slow and the fast corner, each corner on its own in the report. After synthesis, `flow/clock_check.tcl` runs OpenSTA's minimum period and pulse width checks on every register's clock pin at the slow corner, and the flow stops there on any violation, since a period typed in the wrong unit would otherwise leave timing repair working on an impossible clock for half an hour. clk1g is constrained at 455 ps, a quarter of the ring's 8.8 GHz limit, because band search and band override run the logic from whatever band the ring is in, and ref_clk at 8000 ps, with a 5 % derate. The two clocks are asynchronous, and every crossing goes through a synchroniser or the status handshake. The registers of cdr_freq, cdr_pump, cdr_seq and cdr_prbs7 change only on a step, which a Yosys SAT proof in `make rtl-check` shows for every register bit of theirs (709), so the SDC gives the paths that start and end at them two cycles. Every other path keeps one: from the counter, the gearbox, the register crossings and the step itself into them, and from them to the counter and the outputs. The flow leaves out the platform's map of adders onto full-adder cells, whose 13-bit chains took 600 ps at the slow corner, and bounds each timing repair to 300 iterations, so that a wrong clock still ends. The flow's own `make lvs` fails as installed, so it isn't run. The energy figure takes the typical Liberty with clk1g at 1 GHz and des_data toggling half the cycles, and the other inputs quiet, so a counter that runs on its own counts as quiet and the figure reads somewhat low.

## Lock on the model

The model counts errors against the bits that the TX sent, aligned by correlation, and takes lock as the first time after which no delivered bit differs from the one sent, with the lock flag set, for the rest of a run of at least 10 µs. The figures below are from the CI run on ad6c31a (model bench, tt, ss and ff).

Cold lock takes 4.76, 4.75 and 4.82 µs at tt, ss and ff on PRBS7 and on PRBS31, over the plan's 3.2 to 4.2 µs but within the 5 µs stretch row, because the FLL takes three windows at every corner and the lock monitor's first window takes 0.14 µs more than the 64 clean checker words it replaced. Whether the FLL takes two or three windows turns on a 0.1 % change of the ring table (`doc/failures/fll-window-ring-table.md`). Over 1 ms of PRBS31 after lock, at +200 and at -200 ppm, the lane keeps its lock flag and delivers 16 million bits a run with none in error at every corner.

Relock is the worst over idles of 10 ns, 20 ns, 50 ns, 200 ns, 1 µs, 10 µs and 50 µs, with the TX at its common mode and held at one level: 0.446 µs at each corner with PRBS7 resuming, and 0.354, 0.446 and 0.614 µs with PRBS31. An idle shorter than the detector's release (6.7 to 12.6 ns over the corners) can leave lock up. With PRBS7 the worst is the 1 µs idle at the common mode at every corner: the idle's entry kicks the ring (6 counts at tt), and the FLL's first window in the idle ends just before the data resume, so the FLL pumps the ring back before TRACK. After a held idle the module's coupling capacitors hold the whole level, and the CTLE's input high-pass takes it out ahead of the input pair.

The monitor sees frequency, not phase. A ring that has lost its control within 0.2 % of the data, or a V/I of the wrong sign that locks with the data samplers on the edges, can hold LOCKED with bits in error, and low-frequency jitter that moves the ring 0.2 % drops lock (`doc/design_review.rst`, rows 38 and 40).

The logic bench closes the logic's loops around the model on `model/tt.params`. Beside the cold lock and relock it runs idles of 10 ns, 100 ns and 1 µs of both kinds, PRBS15 and PRBS31 from the start and from 8 µs in LOCKED at both ppm ends, a ring pushed 0.5 % off either way (which leaves LOCKED 0.40 µs later), the checker_lock bit, the idle cases with the detector's threshold at its mean - 3 sigma and mean + 3 sigma at tt (41.4 and 88.7 mV from `make model-params`), 1010 and then 1100 after lock, a 6 µs 1100 after lock during which the FLL holds the ring, a data path stuck at ffff, 0000 and 0f0f, which ends in FAIL, and the FLL's pump arithmetic against its equations on 2000 input sets. One miss is listed and doesn't fail the bench: in clock_pattern_fll (seed 141) no PD burst moved the ring more than 0.79 counts during the 6 µs of 1100 (0.62 before the V/I table came from a DC sweep), so the FLL had nothing to pump and that run doesn't show it holding the ring. Seeds 142 to 146 of the same run pumped once or twice.

## Link model

The model in `model/` runs the lane bit by bit around the Verilated `cdr_logic`, from event to event (ring phases, sampler decisions, clk1g and reference edges). Its stages follow the signal path, and `model/README.md` gives the equation of each. Every parameter comes from the transistor blocks at the same corner (`benches/signoff/link.py`, which writes `model.params`): the pulse response of channel, pads, termination and CTLE with the samplers as load, the low-frequency gain and the coupling capacitors' time constant, eight seeded sampler offsets, the samplers' noise, regeneration time constant and delay, the ring's f(band, vctrl) from a p = n start with the lane's loads, the V/I's currents against vctrl with their signs, the filter and the PD's delay. Two are stated rather than measured: the ring's random jitter (0.25 ps rms a period, from a phase-noise figure of merit of -155 dBc/Hz at the ring's 1.56 mW) and the TX's random jitter (0.5 ps rms). The signal detector's threshold and delays come from its own bench. The V/I goes first, one DC sweep of vctrl for each input pattern: a unit whose current points against its input turns the loop's feedback around, so the bench then prints the count (the project's row vi_direction) and stops before the other blocks and the model.

The transistor lane starts from the band and the integrator's voltage (vcap, with vctrl equal to it) that the logic left at lock on the model at the same corner, holds pd_en low for 1.5 ns while the ring starts, and compares its sampling margin with the model's replay of the same bits, ppm and start with offsets, noise and random jitter off.

The lane compares the 16 words that follow the first eight after pd_en. The loop starts from the right frequency but an arbitrary phase, and eight words were the fewest after which the margin held within the spread of the later windows at tt, ss and ff (`doc/failures/lane-settle-acquisition.md`). In the CI run on ad6c31a the smallest sampling margin was 168.5, 150.4 and 135.4 mV at tt, ss and ff on transistors, against 163.7, 151.7 and 146.3 mV in the model's replay. The release run on e424174 gave 168.4, 153.4 and 136.2 mV before the V/I table came from a DC sweep, which moved the start codes by up to 0.15 mV (`doc/failures/vi-dc-sweep.md`). Because the phase at pd_en is no smooth function of the start codes, round-off in those codes can move the margin by a few mV (`doc/failures/lane-margin-round-off.md`).
