# Clock phases: seeds far off 4 GHz at the nominal setting

The first clock_phases bench ran every seed at the band and vctrl that put the nominal ring at 4.0 GHz. With the ring, the buffers and the samplers' clock devices drawn, the twelve seeds' rings ran from 3.30 to 4.60 GHz at tt and from 2.95 to 4.80 GHz at ff. The spread comes from the ring's control current: the mirror chain and the one-fin trim devices scale the current of all eight stages at once.

A spacing error in ps grows with the period, so the slow seeds counted too much and the fast ones too little, and the slowest seed at ff, 36 % slow, only just finished its cycles inside its run. We checked two seeds at tt by hand near 4 GHz:

| Seed | At the nominal setting | Retuned by hand |
|---|---|---|
| 4 | 3.30 GHz, worst error 2.55 ps | band 5, 3.95 GHz, 1.96 ps |
| 2 | 4.60 GHz, worst error 0.66 ps | band 2, 3.98 GHz, 0.78 ps |

The lane's loop brings every ring to 4 GHz, so the bench now retunes each seed before its spacing run. A 0.65 ns run without the samplers gives the seed's frequency at the nominal setting, and the nominal probe lines, scaled by it, give its band and vctrl. The retuned seeds ran within 3.87 to 4.39 GHz over the three corners, and each seed costs about 5 CPU seconds more. The retune is also a check that every seed's ring still reaches 4 GHz with vctrl in 0.2 to 0.8 vdd.

| Corner | 3 sigma at the nominal setting | 3 sigma retuned |
|---|---|---|
| tt | 3.76 ps | 3.48 ps |
| ss | 3.44 ps | 3.27 ps |
| ff | 4.51 ps | 3.63 ps |

Both columns come from `python3 benches/clock_phases.py --corner CORNER` on today's ring, the first with the bench before the retune.
