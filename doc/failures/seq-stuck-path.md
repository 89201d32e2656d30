# Sequencer: a stuck data path that locked or waited for good

The logic bench's case stuck_data_path locks on PRBS7 and then holds the word the logic receives at one value while the pads and the detector still see PRBS7 (`--stuck-data` on the model). With the word at 0000 the lane stayed in LOCKED with lock set: the self-synchronising PRBS7 checker passes all zeros, so no word counted as errored, and pd_en stayed low on the repeated words. ffff ended in FAIL at 8.28 µs.

In LOCKED an edgeless word now counts as an errored word, so 0000 drops lock within 20 ns and goes the way of ffff.

A review of that change then held the word at 0f0f and at 0001. Both waited in TRACK past 60 µs with neither lock nor cal_fail, because a TRACK attempt froze on any repeated word with edges, which the rule for a host's clock pattern needed only for 1010 and 1100. The gearbox now raises clock_like when a repeated word has edges and repeats every 4 bits, as 1010 and 1100 sampled at any fixed phase give (5555, aaaa, cccc, 6666, 3333, 9999), and an attempt freezes only on such words. The case now runs ffff, 0000 and 0f0f, and each ends in FAIL 6.29 to 6.30 µs after the word sticks. A host pattern whose period is 8 UI or more now uses up the attempts like a stuck path.
