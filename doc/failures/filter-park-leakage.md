# Filter: the off park switches leaked 3.9 nA at ss

The first filter parked vcap through a 4-fin transmission gate and vctrl through a 1-fin one, both from the mid point of the switched divider. With vctrl_rst low, the loop_blocks bench at ss (transistors) measured 3.9 nA into the held vctrl, four times the whole V/I budget.

With the divider switched off, its mid point floated to wherever the leakage of the 6-fin PMOS and 4-fin NMOS divider switches balanced, close to a rail. The park gates then had most of the supply across them with a gate-source voltage near zero.

A keeper of two 500 kΩ resistors now holds the mid point at vdd/2, so an off park gate has vdd/2 on one side, which cuts off its NMOS when vcap is low and its PMOS when vcap is high. We also dropped the vctrl switch, because vctrl parks through the 1 kΩ resistor, and use 2 fins on the vcap gate. The same bench gives 0.22 nA at ss, for 0.49 µW of keeper current at tt, and the park settles within 5 mV in 190 ns at ss.
