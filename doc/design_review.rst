Design review
=============

The plan was reviewed before design work began, a second review of the plan followed, and a third read the plan as the first lane changed it (signal detector, held band, nearest-count band choice, the PD's window and the hand-off to the transistor lane). A fourth review, by a reviewer who had no part in it, took the CTLE's input high-pass that replaced the plan's offset loop, worked its cases by hand and in short simulations, and found the faults of rows 17 and 18. A fifth, by another reviewer with no part in them, took the new signal detector and the sequencer's TRACK rule (rows 19 to 21), ran the project's bench functions at the three corners and at crossed ones, and an Icarus bench of the sequencer, and found the faults of rows 22 to 30. A sixth, by a reviewer with no part in it, took the FLL that runs in a quiet TRACK and the stuck-path changes, ran about 60 model runs, the logic bench and an Icarus bench of its own, and found the faults of rows 31 to 34. A seventh, by a reviewer with no part in it, took the lock monitor that replaced the PRBS7 checker as the lock criterion and the relock change (rows 35 and 36), ran about 120 model runs, the logic bench and three Icarus benches of its own, and found the faults of rows 37 to 41. An eighth, by a reviewer with no part in it, took the logic's change for the flow's timing (two cycles on the paths between the registers that change only on a step, the FLL's pump worked out a step at a time, the sequencer's every-cycle inputs taken on the step), ran the stock flow, 400 000 input sets of the new pump against the old arithmetic, and a three-valued simulation of every such register's input with step low on the routed netlist, and found the faults of row 42. A ninth took the ten-step divide and the band search's count test that followed, checked the divide with Z3 lemmas at the registers' widths and 134 million cases in C, and found the faults of row 43. Each row below is a fault that held for the plan, with the case that breaks it, how bad it is, what we changed, and the run or test that covers it. Rows whose run is not built yet stand in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The deserialiser had only a 1 GHz clock pair, 500 ps apart, for data that change every 250 ps, so it kept half the bits. A common ring edge for all four samplers left a 25 to 30 ps window at ss.
     - Severe, every lane row
     - d0 and d1 are re-latched on ring tap 5, so the four data share a common window, and a Johnson divider on tap 1 gives four 1 GHz phases that take one ring cycle each. Every phase drives two equal clock buffers, so taps load the ring like the samplers' phases.
     - lane_prbs_tt with its bit-order compare (the first bit received is q0), and the deser design bench.
   * - 2
     - The proportional step was 23 MHz (0.58 % a decision), 2.9 times its budget. Dither reached 0.28 to 0.55 UIpp, four units on R at ss left compliance, and R·C/T_ring was 5.1 at ff.
     - Severe
     - I_unit is 4 µA and C is 3.2 pF.
     - loop_blocks bench (V/I current, charge a pulse, filter step at each corner), lane_prbs_tt, and the model bench's kvco_iunit_r_mhz and rc_over_tring at tt, ss and ff.
   * - 3
     - A sign-only FLL stepping 0.4 % needed 21 to 25 windows at ss after band search, so cold lock took 23 to 27 µs against 20 µs.
     - Severe, cold_lock at ss
     - The FLL pumps for a time proportional to the count error and converges in two or three windows.
     - cold_lock at tt, ss and ff (model bench), and the logic bench's cases cold_lock_+200ppm, cold_lock_-200ppm and band_sweep, which scales the model's ring through a whole band step.
   * - 4
     - A frequency counter on the 500 MHz enable resolved only 0.4 % a window, which needs a 0.84 % proportional step for pull-in.
     - Serious
     - The counter and its synchroniser count every clk1g cycle under a single-cycle constraint.
     - The flow rows flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast with clk1g at 455 ps (``flow/cdr_logic.sdc``), and the logic bench's cases fll_ss_gain and fll_ff_gain, which check the count error the FLL starts from, its windows and the lock that follows.
   * - 5
     - A 6 GHz cap on the top band could not hold with 4.0 GHz reachable at ss, given the kit's 1.8 times spread from ff cold to ss hot.
     - Severe
     - The top band at vctrl = vdd stays at or below 8.8 GHz, and the flow times clk1g at 2.2 GHz. The ring's band currents are mirrored from the bench's 20 µA, so its spread over corners is far below 1.8.
     - ring_bands (band_reach, ring_fmax) at every corner.
   * - 6
     - A fixed tail and ideal loads made the CTLE's output common mode 0.455 V at ss and 0.595 V at ff, so a sampler bench held at 0.5 V passed a case the lane never sees.
     - Serious
     - The CTLE tail comes from a replica of its load resistor, and the sampler bench takes its input common mode from a CTLE in the same deck.
     - sampler (sampler_resolve_ss) and the CTLE design bench, which gives 0.525 to 0.527 V at the three corners.
   * - 7
     - The model's margin carried offsets, noise and jitter while the transistor lane had none, so margin_agreement failed with a correct model.
     - Serious
     - The comparison runs the model with the lane's bits, ppm and start and with offsets, noise and random jitter off. The noisy margin is reported apart.
     - margin_agreement at tt, ss and ff (lane bench against the model's replay of the same bits).
   * - 8
     - Once the AC-coupled input decayed in idle, each sampler decided by its offset and the ungated PD pumped two units or more, taking vctrl to a rail in about 25 ns.
     - Severe, relock
     - Every decision is gated by the transition d(k) xor d(k+1). pd_en drops when two successive words are equal and rises after four words with transitions, and the FLL holds the ring in idle.
     - The PD's transistor truth table (loop_blocks bench, both outputs low without a transition or with pd_en low), the relock row at tt, ss and ff (model bench, sampler offsets on), and the logic bench's cases idle_entry and idle_50us_relock.
   * - 9
     - A module powered before its host sends data failed TRACK three times and stuck in FAIL, LOCKED and IDLE had time-outs, every time-out counted the clock it supervises, and the eight-inverter ring has DC states with p = n.
     - Severe
     - Time-outs count reference ticks, a watchdog parks the loop when clk1g stops, LOCKED and IDLE are untimed, an attempt counts only while data toggle, clearing enable leaves FAIL. Every ring_bands run starts from p = n.
     - ring_bands, started from p = n at every corner, and the logic bench's cases silent_power_up, clk1g_stopped, enable_in_fail and reset_mid_run, with the planted fault logic_timeout.
   * - 10
     - With the host silent, a data sampler whose offset sits within the noise of zero toggles. Successive words then differ, pd_en rises, the PD pumps vctrl to a rail within about 250 ns while the FLL corrects once a microsecond, and TRACK failures latch FAIL. Data arriving later never lock.
     - Severe, cold lock on a real module
     - A transistor signal detector at the CTLE output, not word activity, enables pd_en and the counting of TRACK attempts. Idle cases run with noise on and one data sampler at zero offset.
     - pd_en and the counting of TRACK attempts rest on sig_det, and the logic bench's case silent_power_up (host silent, noise on, one data sampler at zero offset) waits in IDLE, never FAIL, and locks once data come. ``cells/cdr_sigdet.sp`` is the transistor detector, in the lane top. The sigdet bench holds it at every corner to the rows sigdet_assert, sigdet_release (TX silent at its common mode and held at one level, with seeded noise sized from ``.noise``), sigdet_threshold_min, sigdet_threshold_max and sigdet_hysteresis. The model takes its measured threshold and delays, and the lane prints sig_det_held over the compared bits.
   * - 11
     - A band trained at one end of the temperature range can't hold 4.0 GHz at the other. We ran the held-band sweep on the ring alone (transistors, ss and ff at 105 °C and -40 °C): at a fixed band and vctrl our ring runs 20 % (ss) to 27 % (ff) faster hot than cold, opposite to the kit's inverter ring, because its starving current is mirrored from the bench's fixed 20 µA. The band chosen hot at ff reaches only 3.78 GHz cold with vctrl at 0.647 V, and the band chosen cold at ss is already at 4.42 GHz hot with vctrl at 0.08 V.
     - Severe, lock lost within the temperature range
     - Three quarters of the ring's control current now come from a Vsg/R reference inside the ring, whose current falls by about 30 % from -40 °C to 105 °C, and a quarter from nbias, so the whole current falls by the 19 % or so that holds the frequency (``doc/failures/ring-held-band.md``).
     - ring_bands characterises the ring at -40 °C and at 105 °C at every corner and prints ``held_band_error_pct``, the worse of the two directions, for the project's row held_band (0 %). After the fix it prints 0 % at tt, ss and ff, with a drift at vdd/2 of -2.7, -3.2 and -2.4 % from -40 °C to 105 °C (``python3 benches/signoff/ring_bands.py --corner C``, transistors).
   * - 12
     - A binary band search with vctrl parked ends on the highest band not above 4.0 GHz. With centres at 3.65 and 4.02 GHz it picks 3.65 GHz, which needs vctrl past the V/I's compliance, so the FLL fails, although the next band needed only -0.5 %.
     - Severe, cold lock
     - The band search keeps the count of every band it measures, band 0 included where it is a candidate, and chooses the band whose count lies nearest the target. The logic bench sweeps the model's ring speed through a whole band step.
     - The band search in ``rtl/cdr_freq.sv`` keeps every count it measures and measures band 0 where it is a candidate. The logic bench's case band_sweep scales the model's ring through a whole band step and checks that the band chosen is the one whose parked count lies nearest the target.
   * - 13
     - Relock after a static idle. After 50 µs with the host held at one level the module's coupling capacitors hold the whole level, the data resume shifted by about 0.2 V, and the samplers decide wrongly for microseconds against the 2 µs relock limit.
     - Severe, relock
     - The CTLE takes the shift out ahead of its input pair. Each pad reaches its gate through 0.5 pF with 80 kΩ to a 0.65 vdd divider, a high-pass of 41 ns at tt (60 ns at ss, 26 ns at ff) with no DC residue, far below PRBS7's lowest line. The model carries it (offset_tau, offset_gain) behind the coupling capacitors. This replaces the plan's offset loop, and was reviewed as a change (rows 17 and 18).
     - The ctle_offset bench prints recovery_ns from a 200 mV shift at every corner (row ctle_offset_recovery, 200 ns) and the wander under PRBS7 (row ctle_offset_wander), and ctle_eye_ss runs with it. The relock row (model bench) prints both idles, relock_held_us and relock_common_us, at every corner.
   * - 14
     - Idle entry. With the host silent each sampler settles at its offset sign, and a static disagreement between them pumps two to four units for as long as pd_en stays high, which can reach the compliance limit before sig_det falls.
     - Severe, relock and FAIL
     - pd_en drops within two clk1g cycles of sig_det falling or of two equal successive words, and a rail reached in IDLE is no failure.
     - The logic bench's case idle_entry (offset-decided samplers, one data sampler at zero offset) prints the vctrl excursion after idle entry and checks how soon pd_en drops; its case idle_50us_relock relocks with the band kept after both idles.
   * - 15
     - A proportional FLL set for one corner needs five windows at ss and nine at ff, because its gain Kvco/C spreads by 2.96 over the corners.
     - Serious, cold_lock
     - The FLL's first pump is a known time, and the count change it causes sets the pump time of the next windows (a secant step).
     - The logic bench's cases fll_ss_gain and fll_ff_gain start 6.3 % off with the ss and ff gains and print the windows taken, and the model bench's cold_lock runs at every corner.
   * - 16
     - The hand-off put the model's vctrl, which carries the proportional steps, on the lane's integrating capacitor, and enabled the PD from t = 0 while the ring started.
     - Serious, lane rows and margin_agreement
     - The model hands over vcap, the lane starts vctrl equal to it, and pd_en is held low until the ring runs.
     - The lane bench at every corner, started from the band and vcap of the model's cold lock, prints the ring's frequency error when pd_en rises and margin_agreement_pct against the model's replay of the same bits.
   * - 17
     - Review of the CTLE's input high-pass. The model gained the keys offset_tau and offset_gain and read dc_gain per TX level, but the committed ``model/tt.params`` still had the old pulse, no offset keys and dc_gain per volt, so the model refused it and the logic bench would print 12 misses at the next landing.
     - Serious, logic rows
     - ``model/tt.params`` is regenerated by ``make model-params`` with the new CTLE, and a unit test reads the committed file through the model.
     - ``tests/test_model.py::test_committed_tt_parameters_are_read`` and the logic bench.
   * - 18
     - Review of the CTLE's input high-pass. The cell, its bench, the model's notes, the README and this table still called it an offset loop and said relock was open.
     - Minor, documents
     - The cell, bench, model and documents call it the CTLE's input high-pass, and the rows above say what it is.
     - Read in the files named. The review found no fault in the circuit: recovery (ln 10 × 80 kΩ × 0.507 pF = 95 ns at tt by hand, as the bench gives), PRBS7 wander of 3.2 to 7.4 mV by hand, the gates' bias against the pads, noise (kT/C of 0.13 mV rms against the sampler's 1.53 mV), input loading, and the model's equation against the circuit. Outside the specification, a run of 31 equal bits would droop about 16 mV at ff.
   * - 19
     - Plan review, finding 14. The signal detector's threshold was a 1.25 or 1.5 current ratio of 4-fin weak-inversion devices. With delvtrand at 15 mV/sqrt(nfin) on every device, 16 seeds at tt gave 7 dies with sd high before any input, 1 that never released and 3 above 100 mV. Our own mismatch bench on that cell gave, at tt, 5 silent asserts, 11 missed releases and a threshold of 60.7 ± 27.5 mV (one sigma).
     - Severe, idle and cold lock on a real module
     - A new detector: an AC-coupled weak-inversion amplifier into a source-follower peak rectifier, against a replica of both driven by a DC reference taken from vdd by a resistor divider, and a two-stage comparator (``doc/failures/sigdet-mismatch.md``).
     - The sigdet_mismatch bench at every corner (20 seeds, one slow 1100 ramp a die, with the path's noise) and its rows sigdet_mismatch_silent, _assert, _release, _threshold_min and _threshold_max; the logic bench's cases sigdet_low3 and sigdet_high3 run the model at the threshold's mean - 3 sigma and mean + 3 sigma from ``model/tt.params``.
   * - 20
     - Plan review, finding 18. A weak-inversion rectifier's threshold follows kT/q (45.5 mV at ff, 75.5 at ss), and sizing it up for mismatch would have cost the CTLE's load and the energy budget.
     - Serious, sigdet rows, ctle_eye, energy
     - The threshold is a resistor ratio of vdd through the replica, and the replica's follower runs at 0.73 of the signal side's density, a term of nUt ln 1.375 that cancels what is left of the signal path's temperature dependence at tt (row 23). Each input loads the CTLE with less than a sampler, and the block stays near the plan's 0.05 mW.
     - The sigdet bench at every corner (threshold_mv, input_cap_ff against sampler_cap_ff, power_uw), the mismatch bench's mean at every corner, and ctle_eye_ss, sampler_resolve_ss and the lane's energy at every corner with the new detector as load.
   * - 21
     - Plan review, finding 19. Comparators clocked on one ring phase alias with 1100 and 1010, whose period divides the ring's, and a both-signs rule drops sig_det on good data after lock.
     - Serious, threshold and hysteresis rows, loss of lock on a real host
     - The detector is continuous-time, so no ring phase enters its decision. The logic bench's new case found that the sequencer then failed the lane on such patterns: the PRBS7 checker flags every word, quiet words hold pd_en low, and the TRACK attempts ran out. A TRACK attempt now freezes while the words repeat with edges, as a clock pattern's do (``doc/failures/seq-track-quiet.md``, and rows 24 to 26).
     - The sigdet bench sends 1010 and 1100 through the channel from silence at every corner (rows sigdet_assert_1010 and sigdet_assert_1100), and the logic bench's case pattern_change has the host send 1010 and then 1100 after lock and checks that sig_det stays high, that the logic never enters IDLE or FAIL, and that it locks within 2 µs of PRBS7.
   * - 22
     - Review of the detector. At ss process with -40 °C (0.665 V, passives 1.2), 20 seeds give a threshold of 60.2 mV with a sigma of 10.6 mV, and mean - 3 sigma is 28.3 mV, below 30. At ff with 105 °C and 0.665 V it is 31.4 mV.
     - Serious, sigdet window at a crossed corner
     - Mismatch on one group of devices at a time, with the same 20 seeds at tt, gave 5.4 mV of spread from the replica pair, 3.0 from the signal followers, 2.7 from the comparator's pair, mirror and tail, 2.3 from the signal pair and 2.3 from the replica's followers (design runs alone of the mismatch bench's functions on the cell of b617f7d, transistors; not kept as a target). The replica pair now has 128 fins at half the signal pair's density, with its tail resistor raised to hold its current, and the comparator's pair has 512 fins; at 512 the mirror pulled the threshold 10 mV down at tt at 105 °C, most likely by its leakage (design runs alone on a draft, transistors), so it stays at 256 (``doc/failures/sigdet-spread-sizing.md``). The sigma at tt fell from 9.3 to 7.9 mV.
     - The sigdet_mismatch bench at the three corners: mean - 3 sigma 41.4, 34.2 and 45.3 mV at tt, ss and ff, sigma 7.9, 8.7 and 8.0 mV (CI run on 1d56164). It now runs in ``make crossed-corners``: at ss with -40 °C, the review's case, mean - 3 sigma is 33.0 mV with a sigma of 9.0 mV, and 33.0 to 42.5 mV over the four crossings (``doc/corners.md``).
   * - 23
     - Review of the detector. The replica follower's nUt ln 1.5 was sized where process, temperature, spread and supply move together. One at a time, -40 to 105 °C raises the nominal threshold 1.3 to 4.5 mV, rspread 0.8 to 1.2 lowers it 3.7 to 4.5 mV, and 0.665 to 0.735 V raises it 2.0 to 4.3 mV: 60.6 to 68.4 mV over the crossings against 63.6 to 67.1 mV at the three corners.
     - Moderate
     - Partly fixed. The follower's term is now set at tt, 0.7 V and nominal passives: the nominal cell reads 66.0, 67.9 and 65.6 mV at -40, 27 and 105 °C on the mismatch bench's ramp (``python3 benches/signoff/sigdet_mismatch.py --nominal --corner tt --temp T`` on 1d56164, transistors). The three corners now spread wider, 60.5, 64.5 and 69.5 mV at ss, tt and ff on the sigdet bench, because the wider replica pair tracks the signal pair's current less closely with the supply: over 24 crossings of process, -40 and 105 °C, 0.665 and 0.735 V and passives at 0.8 and 1.2, the nominal ramp threshold spans 61.6 to 72.5 mV, against 62.7 to 72.8 mV before, with 6 to 7 mV from the supply and 3 to 4 mV from the passives. In these runs rspread and cspread moved together, so the coupling's share (4 fF against the amplifier's gate) is not separated from the amplifiers' current. Open: the supply and passive terms.
     - The sigdet bench at the three corners (CI run on 1d56164) and at the four crossings of ``doc/corners.md``; the 24-crossing span was run with the mismatch bench's functions alone on the nominal cells of b617f7d and 1d56164, transistors, and is not a make target.
   * - 24
     - Review of the TRACK rule. With the timer frozen on every quiet word, des_data stuck at ffff or cccc with sig_det high waited in TRACK for 100 µs with neither lock nor cal_fail, where the code before ended in FAIL at 7.65 µs.
     - Serious, a dead data path never fails
     - The gearbox tells whether the last word had no edge, and a TRACK attempt freezes only on repeated words with edges; since row 31, only on those that repeat every 4 bits. The logic bench's new stuck-path case then found that 0000 after lock held LOCKED with lock set, so in LOCKED an edgeless word now counts as errored (``doc/failures/seq-stuck-path.md``).
     - The logic bench's case stuck_data_path: the model's ``--stuck-data`` holds the logic's word at ffff, 0000 and 0f0f after lock while the pads and the detector see PRBS7; each drops lock within 28 ns and ends in FAIL 6.29 to 6.30 µs later (``python3 benches/signoff/logic.py`` on 411ae5a).
   * - 25
     - Review of the TRACK rule, a fault already in the code before. des_data at 0000 locked at 0.84 µs with no error, because the self-synchronising PRBS7 checker passes zeros and clean words ignored quiet. LOCKED has no time-out.
     - Serious, a false lock
     - A repeated word resets the clean run.
     - The review's Icarus bench (0000 ends in FAIL), and pattern_change in the logic bench, which locks only once PRBS7 is back.
   * - 26
     - Review of the TRACK rule. A host's clock pattern holds the lane in TRACK with pd_en low and the FLL off, so vctrl drifts on the filter's leak (about 0.13 V/ms at ff, 105 °C, by hand), where the architecture has a lane without data wait in IDLE with the FLL running.
     - Moderate, relock after a long clock pattern
     - The FLL runs while TRACK sees repeated words, and the PD comes back a step after the FLL stops, so the two never act together. ``cdr_freq`` ends a run in any phase at the first step without fll_run and clears its flags after its evaluation, so a run that stops and starts again in TRACK leaves nothing stale for the sequencer's FLL state. Rows 31 to 34 are the review of this change.
     - The logic bench's case clock_pattern_fll: 1100 for 6 µs (5.8 FLL windows) after lock, never IDLE or FAIL, 3 FLL pumps, the ring out of the FLL's hold for at most 1.15 µs against a limit of 2.27 µs (5.6 µs on the logic before the change), relock 0.14 µs after PRBS7 (``python3 benches/signoff/logic.py`` on 411ae5a). At tt the filter's leak moves the ring about one count a millisecond, so the pumps in the case answer PD bursts (row 32); the review's model runs with a leak 7.7 times the ff, 105 °C figure held the ring within 9 counts over 100 µs, against 21 before.
   * - 27
     - Review of the detector. The 1010 threshold over mismatch is not measured. At ff a 1010 clock at the detector's input needs 88.5 mV against 67.5 mV for 1100, and a die at 80.5 mV for 1100 needs 110.5 mV (ff) and 120.5 mV (ss) for 1010, against about 173 and 189 mV that 1010 brings through the channel.
     - Moderate, a host that starts with 1010 at a crossed corner
     - The mismatch bench runs an 8 GHz sine ramp on the die with the highest 1100 threshold, and the sigdet bench prints the 1010 pattern's peak at the detector's input through the channel. At the three corners that die asserts at 131.8, 127.2 and 131.2 mV against 198, 187 and 171 mV, margins of 1.50, 1.47 and 1.30 (CI run on 1d56164). Over the crossings the margins are 1.25, 1.20 and 1.74, and at ss with the passives at 0.8 the channel and CTLE bring only 100 mV where that die needs 113 mV, so such a die waits for other data when a host starts with 1010. The detector's amplifier pole near 5 GHz makes 1010 need about 1.6 times the amplitude of 1100; raising it costs gain, and with it the spread of row 22. Open at that crossing.
     - highest_die_1010_threshold_mv in the sigdet_mismatch bench and amplitude_1010_mv in the sigdet bench, at the three corners and in ``make crossed-corners``.
   * - 28
     - Review of the detector. At ff with 105 °C (0.735 V, passives 0.8) it draws 60.4 µW silent, against the plan's 0.05 mW; 48.8 µW at the locked ff.
     - Minor
     - Open: the amplifiers' current follows 1/rspread and temperature. The wider replica pair keeps its current, and the detector draws 38.1, 32.0 and 47.9 µW at tt, ss and ff.
     - The sigdet bench's power_uw at the three corners (CI run on 1d56164) and at the four crossings; no row holds it, and the review's case, ff with 105 °C, 0.735 V and passives at 0.8, is none of those crossings and was not run again.
   * - 29
     - Review of the detector. The design document's detector paragraph, a comment in the sigdet bench and several cell comments described earlier versions of the cell.
     - Minor, documents
     - The design document, the bench comment and the cell's comments now give the cell as it stands.
     - Read in the files named.
   * - 30
     - Review of the TRACK rule. The timer aged on sig_det alone while pd_en also needs signal_steady, so a short glitch on sig_det aged the attempt about 8 ticks with the PD off.
     - Low
     - The timer ages only while signal_steady holds, as pd_en does.
     - The logic bench's 15 cases, run on the fix.
   * - 31
     - Review of the FLL in a quiet TRACK, a fault already in the code before. With the word the logic receives stuck at 0f0f or 0001 after lock and sig_det high, the lane waited in TRACK past 60 µs with neither lock nor cal_fail, because a TRACK attempt froze on any repeated word with edges.
     - Moderate, a dead data path never fails
     - The gearbox raises clock_like when a repeated word has edges and repeats every 4 bits, as 1010 and 1100 at any sampling phase give, and an attempt freezes only on such words (``doc/failures/seq-stuck-path.md``). A host pattern of 8 UI or more now uses up the attempts.
     - The logic bench's case stuck_data_path with ffff, 0000 and 0f0f: each ends in FAIL 6.29 to 6.30 µs after the word sticks, within 6.14 to 8.34 µs from the RTL's constants (``python3 benches/signoff/logic.py`` on 411ae5a).
   * - 32
     - Review of the FLL in a quiet TRACK. The FLL holds the ring on the reference, which is not exactly the data's rate, so in a long clock pattern the samplers drift onto bit edges, quiet falls for a few words, and each short PD burst moves the ring 4 to 8 counts before the FLL pulls it back. Over 100 µs of 1100 at tt the review counted 125 such bursts against 1 before the change, and the ring spent 20 % of the time more than 4 counts off, at most 5.0 counts.
     - Low
     - None. Relock after the pattern stays at 0.14 µs, and with a leak 7.7 times the ff, 105 °C figure the ring stays within 9 counts where it drifted 21 before. A hold on the PD after quiet falls removed the bursts in the review's prototype but let the attempt timer age into FLL visits, and one relock took 1.33 µs.
     - clock_pattern_fll: 1100 for 6 µs after lock, 3 FLL pumps, the ring out of the FLL's hold for at most 1.15 µs against 2.27, relock 0.14 µs (``python3 benches/signoff/logic.py`` on 411ae5a). The review's 100 µs runs were on the model alone and are not in the bench.
   * - 33
     - Review of the FLL in a quiet TRACK. clock_pattern_fll counted the ring out of range at the FLL's own in-range band, and over 100 µs of 1100 its longest span reached 2.26 µs against a limit of 2.27, 2.83 µs with a small added leak, because PD bursts restart the FLL's run while the ring sits just outside the band.
     - Low, a check at its limit
     - The check counts the ring as lost at twice the in-range band.
     - clock_pattern_fll, as in row 32.
   * - 34
     - Review of the FLL in a quiet TRACK. The design document, rows 24 and 26 and ``doc/failures/seq-track-quiet.md`` did not say that the FLL runs in a quiet TRACK or that an edgeless word counts as errored in LOCKED, and a label in ``cdr_freq`` named the whole phase list as the FLL's.
     - Minor, documents
     - The files named give the logic as it stands.
     - Read in the files named.
   * - 35
     - The sequencer entered LOCKED on the PRBS7 checker's clean run and left it on the checker's errors, so any traffic but PRBS7 looked like a loss of lock. Locked on PRBS7 at tt, with PRBS31 from 6 µs, the lane fell to TRACK at 6.02 µs, timed out to the FLL twice and ended in FAIL with cal_fail set at 14.31 µs; PRBS15 at ±200 ppm and PRBS31 from the start ended in FAIL too.
     - Severe, the product fails on a real host
     - A lock monitor that reads only the loop: the ring against the reference on 32-tick windows to enter LOCKED and 64-tick windows to leave it for the FLL, and 64 repeated words to leave it for TRACK. The checker is a test feature, with a control bit that makes it a criterion again. The model counts errors against the bits sent, aligned by correlation (``doc/failures/seq-checker-lock.md``).
     - The model bench's rows cold_lock_prbs31, hold_prbs31_errors, hold_prbs31_drops, hold_prbs31_fails and hold_prbs31_bits (1 ms of PRBS31 after lock at +200 and -200 ppm) at tt, ss and ff, and the logic bench's cases long_patterns_start, long_patterns_switch (PRBS15 and PRBS31 from the start and from 8 µs in LOCKED at both ppm ends), lost_phase (the ring pushed 0.5 % off either way) and checker_lock.
   * - 36
     - After an idle shorter than an FLL window the sequencer waited for the window that began with the idle before TRACK. At the common mode an idle of 20 ns relocked in 2.33 µs and one of 200 ns in 2.15 µs at tt, against 2 µs, while the relock row ran 50 µs idles only.
     - Severe, the specification's relock row
     - The sequencer keeps whether the ring is known within the PD's pull-in (from a lock, an FLL window in range or a small pump on the measured gain) through an idle, and IDLE goes to TRACK once sig_det is steady and the ring is known (``doc/failures/seq-idle-fll-window.md``). The relock figure is the worst over idles of 10 ns, 20 ns, 50 ns, 200 ns, 1 µs, 10 µs and 50 µs of both kinds.
     - The locked row relock and the project's row relock_prbs31 at tt, ss and ff, and the logic bench's case short_idles (10 ns, 100 ns and 1 µs of both kinds).
   * - 37
     - Review of the lock monitor. A 64-tick window measured in LOCKED ended just after repeated words had sent the lane to TRACK, and its near verdict put the lane back in LOCKED for 64 ns with the words still repeated, and cleared the failure count. An Icarus bench that holds cccc or 0f0f for 1 µs after lock saw it once in 300 random hold starts.
     - Minor, a real sequencing fault
     - A verdict counts only for a window that the present state asked for, in cdr_freq and in cdr_seq.
     - ``benches/logic/repeat_tb.sv``, run by ``tests/test_rtl.py`` for cccc and 0f0f: the hold starts 90 to 0 ns ahead of a window's end, 1 ns apart. On the logic before the fix it saw lock come back at 4 of 121 starts for each word, and after it at none of 91.
   * - 38
     - Review of the lock monitor. With the ring pushed 0.3 % off and deaf to vctrl, the lock flag stayed set from 12 to 30 µs while 18818 bits were in error, because a long window read 2.81 counts off and far needed more than 3 half counts.
     - Moderate, the status reports a slipping lane as locked
     - Far is more than 2 half counts of 1024: a ring 0.2 % off reads far some of the time and one 0.29 % off always, and a locked ring reads within one. The pushed lane now drops lock 0.92 µs after the push (+0.3 %, seed 21) and 1.44 µs after it (-0.28 %). Within 0.2 % a ring that has lost its control still holds LOCKED; the PD's early and late decisions, which would show it, aren't in the logic, and the design document says so.
     - The logic bench's case lost_phase (0.5 % either way), and ``cdr_model lock --ring-push 12e-6 1.003 0 --seed 21`` on model/tt.params with the logic of 4e7f2fb.
   * - 39
     - Review of the lock monitor. After a switch to 1010 in LOCKED, a PD burst moved vcap by 7.2 counts and 353 bits arrived in error with the lock flag set, from 8.044 to 8.108 µs, because LOCKED waited 64 repeated words (1100 then PRBS15 gave 132 such bits).
     - Minor
     - A clock pattern's repeated word ends LOCKED at once, and any other repeated word after 16 words. The same run now sets no bit in error while lock is set.
     - The logic bench's cases pattern_change, clock_pattern_fll and stuck_data_path (lock falls 20 to 28 ns after the word sticks), and ``tests/test_rtl.py`` as in row 37.
   * - 40
     - Review of the lock monitor. Slow sinusoidal jitter that the loop tracks moves a window's count, and a far window then drops lock and sends the lane to the FLL with the PD off, which causes the errors: the tolerance was 51.2 UIpp at 300 kHz and 140 UIpp at 100 kHz, against 288 UIpp or more at 100 kHz without the far exit.
     - Minor, no row below 10 MHz
     - None. The tighter far of row 38 lowers it to 91 UIpp at 100 kHz, 32.9 UIpp at 300 kHz and 15.5 UIpp at 1 MHz at tt, and 10 MHz gives 11.05 UIpp against the review's 11.15. A loss needs a frequency swing of 0.2 % or more, and the design document gives these figures beside the jitter tolerance.
     - ``cdr_model jtol --params model/tt.params --sj-hz F --seed 33`` with the logic of 4e7f2fb at 100 kHz, 300 kHz and 1 MHz, and the locked row jtol_stretch at 10 MHz.
   * - 41
     - Review of the lock monitor. The design document said a far window sends the lane to TRACK, where the logic goes to the FLL. After a common-mode idle with a data sampler at zero offset at the ff gains, TRACK started with the ring 19.8 counts off, 2 % and four times the PD's budgeted pull-in, which the model's PD pulls in but no bench covers, and a 1 µs idle relocked in 1.50 µs, against 0.45 µs in the relock row, so the row did not show its worst case.
     - Minor, documents and an unguarded margin
     - The design document gives the logic as it stands and the idle entry's kick. A pump on the measured gain now makes the ring known up to 24 counts, so that idle relocks in 0.44 µs. Where the PD can't pull a kicked ring in, TRACK's first window reads far and the FLL takes it, about 1.6 µs in all.
     - The logic bench's case short_idles, whose last run is that idle at the ff gains with the toggling data sampler at zero offset.
   * - 42
     - Review of the logic's timing change. The SDC's comment said that every input the step modules take from every-cycle logic lands in a register of theirs, which holds for cdr_seq only: cdr_freq reads the window count and the pump timer directly, and cdr_prbs7 the word. The design document had neither cdr_counter nor cdr_pump, nor the two-cycle exception.
     - Minor, documents only; the exception is safe because only paths that start and end at a step register get two cycles
     - The comment says which paths get two cycles and that every other path into those registers keeps one, and the design document gives both modules, the exception and the proof it rests on.
     - ``make rtl-check`` (the Yosys proof that every register of cdr_freq, cdr_pump, cdr_seq and cdr_prbs7 holds while step is low), ``tests/test_rtl.py``, and the flow rows.
   * - 43
     - Review of the ten-step divide. The pump bench's input sets begin with 53 fixed sets, so the unit test that compared the first 50 sets of two seeds checked nothing and failed, and the bench's comment still gave 70 steps for the longest pump.
     - Minor, a test that checked nothing
     - The test compares the random sets past the fixed ones, and the comment gives 43 steps. The count test that replaced the search's compare is written for a target of 512, and an elaboration check now stops the build if the target changes.
     - ``tests/test_pump_check.py``, and the logic bench's case pump_lengths.

Findings of the plan's review
-----------------------------

The plan's own review, "Design review of the plan", numbers its findings 1 to 25 apart from the rows above. This table gives the row that answers each finding and the run or test that covers it. Findings 21 and 22 belong to the half-rate burst mode, which isn't built yet, and are left out here. A finding whose run isn't built yet names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 54

   * - Finding
     - Subject
     - Row
     - Run or test
   * - 1
     - Deserialiser clocking
     - 1
     - lane_prbs_tt and lane_prbs (lane bench, bit-order compare), and ``make deser``
   * - 2
     - Proportional step
     - 2
     - loop_blocks bench, the model bench's kvco_iunit_r_mhz and rc_over_tring, and the relock, cold_lock and lane margin rows at tt, ss and ff
   * - 3
     - Fixed-step FLL
     - 3
     - cold_lock at tt, ss and ff, and the logic bench's cases cold_lock_+200ppm, cold_lock_-200ppm and band_sweep
   * - 4
     - Counter at half rate
     - 4
     - flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast at 455 ps, and the logic bench's cases fll_ss_gain and fll_ff_gain
   * - 5
     - Top band cap
     - 5
     - band_reach and ring_fmax at tt, ss and ff (ring_bands), and the flow rows
   * - 6
     - CTLE common mode
     - 6
     - sampler_resolve_ss (sampler bench with a CTLE in the deck), and the lane rows at ss
   * - 7
     - Margin comparison
     - 7
     - margin_agreement at tt, ss and ff
   * - 8
     - Idle after the input decays
     - 8
     - relock at tt, ss and ff (model bench), the logic bench's cases idle_entry and idle_50us_relock, and the PD's truth table in the loop_blocks bench
   * - 9
     - Sequencer traps
     - 9
     - ring_bands from p = n, and the logic bench's cases silent_power_up, clk1g_stopped, enable_in_fail and reset_mid_run
   * - 10
     - Relock after a static idle
     - 13
     - ctle_offset_recovery and ctle_offset_wander (ctle_offset bench), relock and relock_prbs31 with both idles
   * - 11
     - Idle entry
     - 14
     - the logic bench's cases idle_entry and idle_50us_relock, and relock
   * - 12
     - FLL gain spread
     - 15
     - the logic bench's cases fll_ss_gain and fll_ff_gain, and cold_lock at tt, ss and ff
   * - 13
     - Hand-off of vctrl
     - 16
     - the lane bench at tt, ss and ff, started from the model's band and vcap
   * - 14
     - Detector threshold over mismatch
     - 19
     - the sigdet_mismatch rows at tt, ss and ff, and the logic bench's cases sigdet_low3 and sigdet_high3
   * - 15
     - Baseline under long patterns
     - none
     - Not built yet: ``signoff/pending`` row baseline_long_patterns. The model bench's hold_prbs31 rows run 1 ms of PRBS31 with the high-pass in the model and count no error, but no bench prints the PRBS31 margin against PRBS7's.
   * - 16
     - Fast correction after a held idle
     - none
     - Not built yet: the fast and slow correction it reviews is the fix of finding 15 (``signoff/pending`` row baseline_long_patterns).
   * - 17
     - Coupling decay through a slow high-pass
     - none
     - Not built yet, as finding 16.
   * - 18
     - Detector threshold and kT/q
     - 20
     - the sigdet bench (threshold_mv, input_cap_ff, power_uw) and sigdet_mismatch at tt, ss and ff, and ctle_eye_ss, sampler_resolve_ss and energy with the detector as load
   * - 19
     - Comparators aliasing with clock patterns
     - 21
     - sigdet_assert_1010 and sigdet_assert_1100 at tt, ss and ff, and the logic bench's case pattern_change
   * - 20
     - Detector dies that don't converge
     - none
     - Not built yet: ``signoff/pending`` row mismatch_supply_ramp. The sigdet_mismatch bench starts a die from the nominal cell's silent state.
   * - 23
     - Lock on the PRBS7 checker
     - 35
     - cold_lock_prbs31, hold_prbs31_errors, _drops, _fails and _bits, relock_prbs31 at tt, ss and ff, and the logic bench's cases long_patterns_start, long_patterns_switch, lost_phase and checker_lock
   * - 24
     - Relock after a short idle
     - 36
     - relock and relock_prbs31 over idles of 10 ns to 50 µs at tt, ss and ff, and the logic bench's case short_idles
   * - 25
     - Ring frequency over mismatch
     - none
     - Not built yet: ``signoff/pending`` row ring_mismatch.
