# FLL: a third window at ss after the ring table got cheaper

The link model's ring table now runs in four parts with the sampler clock pins and the divider inputs as measured capacitances (`ring-parts-first-window.md`). It moved no point by more than 0.101 % at ss, and that one was band 4 at 0.1 V, which used to be the first window of the table's second half and now follows a band step like the others.

In the CI run that followed, cold lock at ss went from 3.45 to 4.59 µs, because the FLL took three windows where it had taken two. We put the ss ring table of the code before back into that run's ss parameter file and left every other parameter as the run measured it. The model then locked in 3.448 µs in two windows, and with the run's own table in 4.592 µs in three.

So the FLL's window count turns on a 0.1 % change of one point of the ring table. Its secant step carries a curve correction fitted to the tt ring (`fll-secant-curve.md`), and at tt and ff it already took three windows on the run before this one. Cold lock stays within the cold_lock row (20 µs) and the stretch row (5 µs) at every corner. We left the FLL as it is in this change; tracing its third window is its own piece of work.
