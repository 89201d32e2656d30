# Ring: 4.0 GHz fell in the bottom band at ss

The first complete sizing aimed 4.0 GHz near band 3.5 from prototype runs at tt alone. The first full characterisation (ring_bands deck at ss and ff, transistors) then put 4.0 GHz in band 0 at ss, which left no band to spare below it. Band 0 ran from 3.75 to 4.26 GHz at ss (vctrl 0.2 to 0.8 vdd) but from 2.67 to 3.70 GHz at ff.

The ring's control current comes from the bench's 20 µA through mirrors, so it hardly moves with process or temperature. At a fixed current the starved ring runs faster at ss (105 °C, 0.665 V) than at ff (-40 °C, 0.735 V), by 1.25 at band 0. That is the opposite order to a free-running inverter ring, and the sizing at tt had allowed for neither end.

We lowered the ring current by a fifth against the same load (161 µA to 127 µA at band 0 and mid vctrl at tt, in the 48-fin main starving device of that time; the final ring doubles its devices, loads and current together), so that 4.0 GHz now lies in band 2 at ss, band 3 at tt and band 4 at ff, with at least two bands to spare on each side at every corner. The spread between ss and ff stays near 1.25, well inside the factor of 2.1 that the eight bands span.
