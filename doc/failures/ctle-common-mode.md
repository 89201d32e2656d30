# CTLE: output common mode followed the supply

The first sizing took the tail current from a 12-fin NMOS diode fed through a 5 kΩ replica of the load resistor, with the tails mirroring it 10 to 1. The CTLE design bench (operating point, eight samplers as load, transistors) gave an output common mode of 0.528 V at ss, 0.548 V at tt and 0.568 V at ff, so ff was outside 0.5 to 0.55 V. Scaling the current to centre the three corners would have left less than 5 mV at each end.

The replica current is (vdd - VGS)/R, so the load drop followed only half of the 70 mV supply step from ss to ff. At its moderate current density the diode's VGS also rose by 18 mV from ss (105 °C) to ff (-40 °C), which pushed the same way. Resistor tails, tried next, spread the common mode over 42 mV (0.502 V at ss, 0.544 V at ff) for the same reason, because the input pair's VGS rose with the 1.8 times larger current at ff.

We now take the replica current from a one-fin PMOS diode at a high current density, so only 0.106 V is left across the replica resistor at tt. The mirrors make the load drop 1.64 times that, so the drop alone would grow faster than the supply, and the diode's VSG, which rises 30 mV from ss to ff, takes the excess back. A two-fin PMOS copy feeds a nine-fin NMOS master that the tails copy at low density. The same bench gives 0.526 V at ss, 0.527 V at tt and 0.525 V at ff with the final sizes.
