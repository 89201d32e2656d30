# Sequencer: a host's clock pattern used up the TRACK attempts

The logic bench's case pattern_change locks on PRBS7 and then has the host send 1010 and then 1100 before PRBS7 again. sig_det stayed high throughout, as the detector is not clocked. But the PRBS7 checker flags every word of those patterns, so after eight errored words LOCKED fell to TRACK, and two equal successive words raise quiet, which holds pd_en low. A TRACK attempt aged while sig_det was high, so with 1010 from 8 µs, 1100 from 13 µs and PRBS7 from 20 µs the sequencer went TRACK, FLL, TRACK, FLL, TRACK and FAIL at 18.58 µs, and stayed in FAIL with cal_fail set once PRBS7 came back (`python3 benches/signoff/logic.py`, on the model at tt).

A TRACK attempt now ages only while sig_det is high and the words are not quiet. With that the lane leaves LOCKED for TRACK at 8.06 µs, stays in TRACK through both patterns and locks again 0.14 µs after PRBS7 resumes. The case checks that sig_det has one edge, that the logic never enters IDLE or FAIL, and that it locks within 2 µs of PRBS7.

The review of this change found that with the timer frozen on every quiet word, a data path stuck at all ones, all zeros or 1100 with sig_det high waited in TRACK for good where it had failed before, and that all zeros even locked, because the self-synchronising checker passes them (`doc/design_review.rst`, rows 24 and 25). The gearbox now tells whether the last word had no edge, and the attempt freezes only on repeated words with edges; a repeated word resets the clean run. On the review's Icarus bench all ones and all zeros end in FAIL at 7.65 µs again, and 1100 waits in TRACK, which a host's clock pattern also gives.

A later review found that the lane then waited in TRACK with the FLL off for as long as a host sent a clock pattern, so vctrl drifted on the filter's leak, and that a path stuck at a word with edges, such as 0f0f, never failed. The FLL now runs while TRACK sees repeated words, and an attempt freezes only on repeated words that repeat every 4 bits (`seq-stuck-path.md`, and rows 26 and 31 of `doc/design_review.rst`).
