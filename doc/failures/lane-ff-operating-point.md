# Lane: no operating point at ff

The first sign-off run of the lane stopped at ff, and at ff with doubled wires, before its transient began. ngspice reported "Timestep too small; initial timepoint" at node ibias and nan on every supply branch.

The deserialiser's chains of static flops have several stable states, and at -40 °C gmin stepping finds none of them from the all-zero start. The deser design bench met the same thing with a 16-flop chain while four flops solved.

The lane deck now sets `.options rshunt=1e9`, which puts 1 GΩ from every node to ground. It draws under 0.4 nA from vctrl, a few microvolts over a run. A copy of the ff deck then found its operating point and started its transient.
