# V/I: a single-device current source drifted with the output voltage

The first pump unit copied a 5-fin reference diode at 5 µA with one 21 nm device of 4 fins on each side. A DC sweep of the output from 0.1 V to 0.6 V at tt (transistors) gave a sink current from 3.30 µA to 4.22 µA and a source current from 4.20 µA to 3.05 µA, so both ends were 17 to 24 % off the 4 µA unit.

A single short device has a low output resistance, and at 0.1 V across it a moderately inverted device is no longer saturated.

We now use stacks of four devices with 24 fins each, in weak inversion, where saturation needs only a few kT/q and the stack acts like a long device. The same sweep then gave 3.75 µA to 4.10 µA sinking and 4.14 µA to 3.68 µA sourcing. In the final unit the loop_blocks bench at tt gives 3.70 µA to 4.21 µA over 0.1 V to vdd - 0.1 V.
