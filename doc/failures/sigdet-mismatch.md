# Signal detector: a current-ratio threshold over mismatch

The first detector set its threshold by a 1.25 (release) and 1.5 (assert) current ratio between a 4-fin weak-inversion rectifier pair, mirrored by 4-fin PMOS, and a 10- or 12-fin reference. At nominal matching it met its rows, with a threshold of 45.5 mV at ff, 60.5 at tt and 75.5 at ss, which follows kT/q. The sigdet_mismatch bench (20 seeds of delvtrand at 15 mV/sqrt(nfin) on every device, one slow 1100 ramp a die) ran on that cell as committed at 92e69bc and gave, at tt, 5 dies with sd high before any input, 11 that did not release within 20 ns of the input going silent, and a threshold of 60.7 mV with a sigma of 27.5 mV (mean - 3 sigma -21.9 mV, mean + 3 sigma 143.3 mV). ss and ff were alike (4 and 7 silent asserts, 10 and 11 missed releases). At 7.5 mV of sigma a 4-fin weak-inversion device moves its current by about 25 %, and the threshold moves about 2.4 times the ratio error.

We replaced the circuit. Each input is AC-coupled onto a weak-inversion NMOS pair with resistor loads, and two source followers onto a held node keep the larger output. A replica of the amplifier and followers, at the same current density, is driven by a DC difference taken from vdd by a resistor divider, and a comparator decides between the two held nodes. The design went through these failures on the way, each found in a run at one corner.

- A replica pair at a quarter of the signal pair's density (128 fins at the same current, to cut its offset cheaply) moved the threshold from 54 mV at tt to 25 mV at ss. With resistor tails the pair's gate-source voltage sets the tail current and so the output common mode, which the peak rectifier reads as amplitude. Both amplifiers now run at 0.2 µA a fin.
- The comparator's first stage has a mirror load, and an inverter on its output node tripped near half the supply, far from the mirror's diode node. With the stage's low gain that was 20 to 40 mV of threshold, most at ss (37.5 mV against 60.8 at tt on a ramp). A second stage now compares the output node with a copy of the diode side and trips where they meet.
- A peak rectifier takes the amplifier's offset at first order. With 8-fin pairs one seed at tt asserted at 48.5 mV where three others asserted at 72 to 79 mV, its amplifier 24 mV off balance. The pair now has 24 fins and resistor tails.
- With 2k of degeneration and 31k loads, 1010 at 8 GHz, which reaches the detector at 173 mV (half the peak-to-peak) at ff, did not assert in the sigdet bench. The loads are now 25k with 1.5k of degeneration, and the followers 16 fins.
- Undegenerated, the pair compressed at the threshold, and the threshold read 54.5, 63.5 and 72.5 mV at ss, tt and ff by bisection. The signal path loses less to compression hot than cold, while the replica, at a smaller amplitude, barely compresses. Degeneration alone moved it little. The replica's follower now has 48 fins where matched density would give 32, so vrep sits nUt ln 1.5 higher, a term that grows with temperature. On a ramp the threshold went from 63.3, 73.1 and 79.6 mV (ss, tt, ff) to 67.2, 67.8 and 68.1 mV. At 128 fins it went the other way, to 105 mV at ss and 66.7 mV at ff.
- With a one-fin hysteresis switch the sigdet bench gave 4 mV of hysteresis at tt and 3 mV at ss, against the 5 mV row. It has 4 fins.
- ngspice's operating point failed with NaN from the models at a few seeds and corners once the second stage was in, in gmin and source stepping alike. In transients the benches hold the output stage in its silent state with .ic while the point is found. The .noise and .ac runs of the sigdet bench, where no .ic holds, use the detector up to its rectifiers, which is all the CTLE sees, and the bench current there falls off within 0.1 V of its supply, so ibias, the node ngspice named, can't run away.

After these, the mismatch bench gave a mean of 58 to 59 mV at every corner with a sigma of 9.3 to 10.2 mV, and mean - 3 sigma of 28.2 mV at ss, short of 30. The comparator's four devices, the replica pair and the replica's follower each move the threshold 1.5 to 2 mV a mV of their own offset, because the signal path loses about half its gain at the threshold against the replica's DC. We raised the reference by 3.6 mV, gave the second stage 64 fins and the hysteresis switch 8 fins across 12k, and cut the followers' current to 2.6 µA, which keeps ff at 48.5 µW. Mean - 3 sigma is now 34 to 37 mV and mean + 3 sigma 92 to 94 mV at the three corners. An independent review then found mean - 3 sigma at 28.3 mV at ss with -40 °C, a crossed corner (`doc/design_review.rst`, row 22), which stays open: the sigma has to come down to about 8 mV. The figures of the design as it stands are in the README.
