# Lane: solver options that saved nothing

We looked for CPU to save in the lane outside its simulated time, on the first 3 ns at ss and ff (`benches/signoff/lane.py --slice` decks edited by hand, transistors, from band 4 at 0.326 V and band 3 at 0.305 V).

ngspice's `rusage all` showed where the time goes. Every step sat at the 1 ps limit with none rejected, each step took 3.1 Newton iterations at ss and 3.6 at ff, and loading the devices took 90 % of the run, about 17 ms an iteration for the 1320 BSIM-CMG devices. The matrix factor and solve took under 5 %.

| Change | Iterations in 3 ns | Result |
|---|---|---|
| none, ss | 9478 | 171 CPU s |
| `.options bypass=1`, ss | 9478 | the same iterations and load time: the OSDI devices are never bypassed |
| `.options reltol=2e-3`, ss | 9232 | 2.6 % fewer iterations, and a new time grid that moves the margin |
| none, ff | 10779 | 189 CPU s |
| `.options bypass=1`, ff | 10779 | the same iterations |
| `.options method=gear`, ff | 10919 | 1.3 % more iterations |

The operating point with its gmin stepping, with parsing, took 5 CPU s at ss and at ff, under 0.5 % of a run. The first 1.5 ns, where the ring starts from p = n, cost 75 and 83 CPU s at ss and ff against 85 and 100 CPU s for the next 1.5 ns, so the start costs no more than its length. Every vector the deck saves is read by the measurement.

We kept the solver as it was. A cheaper lane needs fewer simulated nanoseconds or fewer Newton iterations a step.

The lane runs with KLU, which took 15 % less CPU than the default solver on 0.4 ns of the lane at tt.
