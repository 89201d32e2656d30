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

Both columns come from `python3 benches/signoff/clock_phases.py --corner CORNER` on today's ring, the first with the bench before the retune.

## A retune that lands in another band

With the ring at three quarters of its first width and its bias legs halved (energy budget), seed 4 at ff was retuned from 3.58 GHz at the nominal setting to band 4, where it ran at 3.37 GHz, 16 % slow, and its spacing run ended before its cycles did. Each band switches in mirrors of its own, with their own mismatch, so a seed's frequency ratio at the nominal band does not carry over to every other band. The bench now runs each seed once more at its chosen band and vctrl without the samplers, and moves vctrl along the band (the scaled band line first, then the secant through the seed's own runs) until the seed is within 0.5 % of the nominal ring, at most twice. At ff the twelve seeds then ran within 3.976 to 4.010 GHz with the samplers, ten of them after a step of vctrl and two of those after a second (`python3 benches/signoff/clock_phases.py --corner ff`).
