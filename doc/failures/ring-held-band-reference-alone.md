# Ring: a Vsg/R reference alone over-corrected the drift

Our first fix for the held band took the whole control current from a Vsg/R reference inside the ring: a 20-fin PMOS below threshold with its Vsg across 20 kΩ·rspread, mirrored 1:10 into the trim node. A DC operating point of the bias chain alone (vctrl at vdd/2) gave a current that fell to 0.71 of its -40 °C value at 105 °C at tt. The ring characterisation of band 3 at both temperatures (ring.characterise, transistors, tt) then ran 9 % slower hot, 3.53 GHz at -40 °C against 3.21 GHz at 105 °C at vdd/2.

We had sized the reference from a sweep of the bench current at both temperatures (band 3 at vdd/2, tt), which asked for about a third less current hot. That sweep moves the mirrored share alone, while the old chain's whole current at the trim node rose by 7 to 9 % from -40 °C to 105 °C (same DC operating point, tt, ss and ff), because the mirrors and the trim devices move with temperature. What holds the frequency is a fall of about 19 % in that whole current.

A sensing PMOS of 6 to 10 fins runs at a higher current density, which gives a weaker temperature coefficient. At ss, though, it leaves refdrain at 0.05 to 0.08 V at -40 °C, the mirror into refdrain leaves saturation, and the current there came out at or below its 25 °C value (same DC operating point). So we kept the 20-fin reference and moved a quarter of the current back to nbias: 34 fins from the reference's diode and 10 from nbias. The current now falls to 0.81, 0.82 and 0.80 of its cold value at tt, ss and ff. The results are in `ring-held-band.md`.
