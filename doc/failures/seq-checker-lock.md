# Sequencer: lock taken from the PRBS7 checker

The sequencer entered LOCKED once the PRBS7 checker had seen 64 clean words, and left it after eight errored words in a row. The host's traffic is scrambled, not PRBS7, so any other data looked like a loss of lock. On the model at tt with the logic of 72eb99c, a lane locked on PRBS7 whose data turned to PRBS31 at 6 µs fell from LOCKED to TRACK at 6.02 µs, went to the FLL and back twice, and ended in FAIL with cal_fail set at 14.31 µs (`cdr_model lock --params model/tt.params --pattern-at 6e-6 prbs31 --stop 20e-6`, the model of cb1cf8d on that logic). The transistor lane could not show it, because its bench drives pd_en and runs 26 ns.

Lock now reads only the loop. While the PD runs, the frequency counter times the ring against the reference on short monitor windows: TRACK enters LOCKED on a 32-tick window within 2 half counts, and LOCKED goes back to the FLL on a 64-tick window more than 2 half counts off. Repeated words end LOCKED, a clock pattern's at once and any other after 16 words, which keeps a stuck data path failing and a host's clock pattern in TRACK with the FLL holding the ring. The checker stays a test feature, and the control register's checker_lock bit makes it a criterion again for a bench that sends PRBS7. The model counts errors against the bits the TX sent, aligned by correlation, so a lock time means the same on every pattern. On the same run the lane now stays locked through the switch, and 1 ms of PRBS31 at +200 and -200 ppm after lock keeps 0 bit errors in 16.0 million bits each, with no drop of the lock flag (the model bench at tt in the CI run on 26ec910, model).

The monitor first sent a far LOCKED back to TRACK. With the ring pushed 0.5 % off and deaf to vctrl (`--ring-push`), LOCKED fell after 0.40 µs and came back (logic bench, design run on the model before 7c75ab4): on a 32-tick window 0.5 % is 2.6 half counts, which can read near. LOCKED that reads far now goes to the FLL, so a ring that was found far is measured again on a 128-tick window before TRACK, and the pushed lane ends in FAIL once the FLL sees vctrl at a rail (logic bench case lost_phase, `python3 benches/signoff/logic.py` on d4fc29e, model).

A review of the monitor found three more faults, now fixed (`doc/design_review.rst`, rows 37 to 39). A window measured in LOCKED could end just after repeated words had sent the lane to TRACK, and its verdict put the lane back in LOCKED for 64 ns (4 of 121 hold starts on an Icarus bench); a verdict now counts only for a window that the present state asked for, and `benches/logic/repeat_tb.sv` sweeps the hold's start across a window. A ring pushed 0.3 % off held LOCKED for good, because far needed more than 3 half counts, and with 1010 after lock 353 bits arrived in error while lock was still set, because LOCKED waited 64 repeated words. Far is now more than 2 half counts, and a clock pattern ends LOCKED at once.

A frequency monitor can't see a loop locked at the wrong phase. With the V/I's up and down swapped (the vi_swap fault's slip, on the model's parameters), the lane enters LOCKED with its data samplers on the bit edges, and every word is in error. The loop's sign is the design's, and the fault still fails cold_lock, because lock needs error-free bits. Nor does the monitor always see a ring that has lost its control while it stays within 0.29 % of the data, and never one within 0.2 %.
