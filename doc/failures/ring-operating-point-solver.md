# Ring: an ill-conditioned operating point from vdd/2

The first ring decks started every phase at vdd/2. There the clock buffers sit on their thresholds, and the operating point was ill-conditioned: KLU failed it on some cases and Sparse on others, each on a case that the other solved.

The ring decks now start from p = n with the stages alternately at vdd and 0 (`ring-pn-latch.md`), which keeps the buffers off their thresholds. A run whose operating point still fails runs once more with Sparse; any other failure is final. The clock phase bench does the same.
