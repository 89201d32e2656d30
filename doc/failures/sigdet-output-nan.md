# Sigdet benches: NaN from the models as sd switched

In the CI run on b617f7d the mismatch bench took 555, 714 and 1108 CPU seconds at tt, ss and ff, and ended the spec group 43 minutes in. Most dies stopped on "Timestep too small" at the 15 ps ceiling and ran again at 5 ps, and four at ff needed 2 ps. Every stop fell where sd rose at the die's threshold or fell after the cut. With ngspice's `ngdebug` set, the log of such a run shows every node as NaN, and the node it names (ibias, inp, even vdd) is only the first one it checks.

We ran the 20 dies of that run at ff, one deck each at 15 ps, with one change at a time:

| change | dies that ran through |
|---|---|
| none | 4 of 20 |
| 5 ps | 14 |
| Gear integration | 4 |
| no hysteresis switch | 4 |
| 2 fF on sdb | 6 |
| the logic input replaced by 0.3 fF | 11 |
| output inverter and logic input made behavioural | 20 |
| 5 fF on sd | 9 |
| 1 fF on every node (cshunt) | 20 |
| 1 fF on sd and on the logic input's output | 20 |

The output inverter switches sd, and the logic input behind it switches its own output. Each of those two nets carried only 0.15 fF of wire, and the models went NaN in some Newton steps across their edges. Sweeps of one device over ±30 V in DC and ±300 V in a transient gave no NaN, so we did not find the expression that fails.

sd runs from the front end to the logic's synchroniser, farther than the local nets that 0.15 fF stands for, and the synchroniser's input stage drives more than its own drain. The lane's cell now gives sig_det 1 fF of wire. The sigdet benches load sd with that route and put 1 fF on the logic input's output, and the lane bench does the same for its logic input. With that load all 60 dies of the CI run's decks ran at 15 ps in one deck each, and the mismatch bench at ff took 291 CPU seconds. On the wider detector that followed (rows 22 and 23 of `doc/design_review.rst`), 59 of the 60 dies of the CI run on 1d56164 ran at 15 ps, and one at ff stopped and ran again at 5 ps. Against the same dies in the CI run, no die's threshold moved by more than 0.5 mV and no release by more than 0.01 ns. At ff the sigdet bench's figures did not move, except the hysteresis, which went from 17 to 18 mV, one step of its search.
