# CI: more runs than cores cost CPU

Sign-off starts 16 benches at once, and each kept up to four ngspice runs going, so some 40 runs shared the eight cores. That held the lanes' wall time (`ci-all-runs-at-once.md`), but every run paid for it in CPU time. One ring deck of the link characterisation (bands 0 and 1 at tt, 2 ps) took 13.2 CPU s alone, 13.7 s as one of 8 copies at once and 16.7 s as one of 16. A 3 ns slice of the lane at tt took 66.5 CPU s on a quiet machine and 91.9 s beside a sign-off run. A small deck that fits in cache (the PD's truth table) cost the same at 32 copies as at 8, so it is the larger decks that lose, most likely to the caches they share.

The CI run on 73c2302 spent 184.5 CPU minutes in 28.8 minutes of wall time, with four 3 ns lane slices of ours beside it for about ten minutes. The benches' ngspice and model runs now share one slot a core across all the benches (`SIM_SLOTS`, set by `make signoff`, in `benches/rxbench/spice.py`), and the CI run on 48aa7f2, with nothing beside it, spent 164.5 CPU minutes in 26.3 minutes and gave the same figures.

The flow routed on eight threads beside the eight slots. Under sign-off it now routes on two and holds two slots. On two threads its databases matched those of eight at every stage (same checksums in the flow's stage table) and its figures were the same, in 15.4 minutes of wall time alone against 7.4.

With the flow on two threads as well, the CI run on ad6c31a spent 156.6 CPU minutes in 28.4 minutes and gave the same figures again. That is still above the 150 CPU minutes we aim for. Eight lane slices of 3 ns at once took 62.6 to 68.2 CPU s each against 66.5 s alone, so fewer slots would save little more.
