# Sequencer: relock after a short idle waited for FLL windows

After sig_det fell, IDLE ran the FLL and went back to TRACK only once sig_det had been high for 64 cycles and an FLL window was in range. The FLL's flags were cleared while the PD ran, so an idle shorter than a window (1.03 µs) waited for the window that began with it. On the model at tt with the logic of 72eb99c, an idle at the common mode of 20 ns relocked in 2.33 µs and one of 200 ns in 2.15 µs, against the relock row's 2 µs, and held idles of the same lengths in 1.18 and 1.00 µs (`cdr_model lock --idle 12e-6 D common|held`, the model of cb1cf8d on that logic). The relock row ran 50 µs idles only, which relocked in 0.21 µs.

The sequencer now keeps whether the ring is known within the PD's pull-in: from a lock, from an FLL window in range, and unknown again after a window out of range, a far monitor window or a new band search. IDLE goes to TRACK once sig_det is steady and the ring is known, so an idle that kept the band doesn't wait for the FLL.

That left the idle of 1 µs at the common mode at 1.49 µs at tt in a design run. At idle entry the samplers' offsets pump vctrl for the 13 ns until pd_en drops, which moved the ring 6 counts (0.6 %). The FLL's first window in the idle ended just before sig_det was steady again, found the ring out of range, pumped it back and waited a whole window more. A pump sized on the measured gain for an error of 16 counts or less now makes the ring known, so TRACK starts after the pump, and the same idle relocks in 0.462 µs (model bench at tt in the CI run on 26ec910, model). The model's relock run takes the worst over idles of 10 ns, 20 ns, 50 ns, 200 ns, 1 µs, 10 µs and 50 µs of both kinds, and the logic bench's case short_idles runs 10 ns, 100 ns and 1 µs of both kinds.
