# Sigdet bench: a cut that looked for a comment

The sigdet bench runs .noise and .ac on the detector up to its held nodes, because its comparator and output stages stop ngspice's operating point where no .ic can hold them (`sigdet-mismatch.md`). The first version of that cut took the cell's text up to the `* comparator` label. It passed every run alone, where the bench reads the cells from `cells/`, and the unit tests, which read the same files.

In the CI run on 3ce6db6 every sigdet, sigdet_mismatch, model and lane run stopped at the noise deck with "cdr_sigdet no longer has the comparator label", because the sign-off command hands the benches a netlist without comments. We stopped that run about 20 minutes in.

The cut now goes by nets: it drops every device whose gate is vsig or vrep, and everything those devices reach, over and over, and a switch between two resistor nodes carries it no further, so the hysteresis switch drops out open. A unit test runs it on a copy of the cell with its comments removed. On the sign-off netlist of that run at tt it gave 1.576 mV rms of noise and 0.892 fF of input capacitance.
