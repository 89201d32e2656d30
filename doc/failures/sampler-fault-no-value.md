# Sampler fault: a stuck sampler gave no figure

The planted fault `tests/faults/sampler_precharge.patch` leaves one x-node precharge device out of the StrongARM, so the sampler sticks. The sampler bench raised "an output did not change as expected" and printed no resolve time, and signoff reported that no item of sampler_resolve_ss went from pass to fail, so the fault counted as not caught.

A decision that never comes is the slowest decision there is, so the bench now counts it as the whole window up to the next rising clock edge, says so on stderr and prints the count as `undecided`. On the patched copy at ss the bench prints resolve_ps 250 with 4 of its decisions missing, and the row fails on its value (`signoff sim signoff/cdr.toml sampler --corner ss`, transistors). The unpatched sampler still gives 44.88 ps with none missing.
