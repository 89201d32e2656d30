# Signal detector: threshold runs that ended on their condition failed

The threshold searches now end a run once its answer is known: an assert run at the first point past 2 ns where sd is above vdd/2 (`stop when`), and a hold run once sd falls after the clock steps down. The first such run (64 mV at tt) paused where it should, and spice.run failed it, because ngspice follows a pause with a `doAnalyses:` line. On a small RC deck that line said "pause requested", but here it said "Too many iterations without convergence", the last message the solver had left from a step it had cut and retried.

spice.run now takes `stops` for a deck that ends itself. It drops the one `doAnalyses:` line after "condition met: stop", counts the run as whole, and still fails the run on any other error. The runs we compared at tt (asserts at 64 and 56 mV, holds at 32 and 40 mV) gave the same rows as the full runs up to where they ended, so no threshold moves. At ff the assert search's runs at 128, 64, 48 and 46 mV ended at 2.3, 3.3, 6.7 and 14.6 ns of 22.1 ns.
