# CTLE: output time constant near its limit with the final sampler

With 500 Ω loads the CTLE met its 8 ps output time constant at ss by a wide margin (4.7 ps) while the samplers had 18-fin input pairs. The sampler's input pair then grew to 40 fins for its offset, and the CTLE design bench (AC output impedance, eight samplers as load, transistors) gave 7.9 ps at ss, 0.1 ps from the limit.

Eight samplers now put more than twice the gate capacitance on each output, and the output pole follows the load resistor directly.

We scaled the stage to 300 Ω loads, a 150-fin input pair, 133-fin tails and a 360 Ω, 150 fF degeneration, which keeps the zero, the load drop and the output common mode. The same bench gives 4.9 ps at ss, and the CTLE takes 0.86 mW at tt instead of 0.54 mW.
