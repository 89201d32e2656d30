# Ring table in parts: the first window of a part read 0.1 % off

To run the ring table side by side, we split its one transient into parts of two bands, each started from p = n. In the first run so split (ring_bands at tt, sampler clock pins as measured capacitances), the held table at 105 °C gave band 2 at 0.1 V 0.098 % below the table of one transient, at 1 ps as at 2 ps, while the part's other points stayed within 0.003 % at 1 ps.

The periods of every phase around that window show why. In one transient, band 2 at 0.1 V follows band 1 at 0.6 V, 0.2 ns after the step, and the ring is still slowing down when its window opens: the whole periods inside the window run from 0.36 % fast down to none, 0.09 % on average. Started from p = n, the part's ring ran at 3.0575 GHz from 1.5 ns on, to within 0.003 %. The same holds at ss: the link model's table at ss had band 4 at 0.1 V as the first window of its second half, and there the ring had settled, while after a step from band 3 it was still 0.1 % fast in the window. So the table of one transient reads the first point of every band but the first a little high, by up to about 0.1 % where the step is largest.

We kept today's table rather than mend that, since mending it moves the table: each part now runs the band below its first at that band's highest point before its own bands, and does not measure it (`lead` in `ring.schedule`). Every window then follows the same step as in one transient. Band 2 at 0.1 V came within 0.023 % of the one-transient table, and the part's other points within 0.018 %, the scatter we see between runs on different time grids (held table at 105 °C, bands 2 and 3, 1 ps, tt). A lead costs one window in each part but the first. The link model's table used to start its second half at band 4, so that point now follows a step like the others and moved by 0.10 % at ss.

A longer settling time after a band step would remove the error. At ss the period of band 4 at 0.1 V came within 0.01 % of its final value about 0.45 ns after the window opened, so it would take about 0.5 ns more at each of seven band steps, some 3.5 ns of simulated time in a table of about 38 ns.
