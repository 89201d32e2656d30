# Signal detector bench: the transmitter ran away after its last edge

The sigdet bench drives each TX leg from a B source holding a PWL of time, as the lane does, because a PWL source's 1 ps corners are breakpoints that cut the step. The first bench ended each B source at the last corner that tx.points returns, the end of the last edge.

A B source's pwl carries its last segment on past its last corner. The end of a raised-cosine edge still has a small slope, so over the 22 ns tail the pads reached 4.3 V differential in the run that goes silent at the common mode and 9.0 V in the held run (tt, transistors). sd stayed high and the release measurement stopped the bench.

Each leg now ends with a flat segment up to the stop time, and tests/test_sigdet.py checks that the transmitter's last corner is the stop time. The noise sources already ran to the stop time.
