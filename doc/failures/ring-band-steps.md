# Ring: band steps moved with vctrl, and band2 stepped too far

In the first bias chain the band0 bit switched two extra nbias-mirror fins into the same node where the vctrl trim devices add their current, and band1 and band2 scaled the two mirror stages after it. The first characterisation at ss (ring_bands deck, transistors) gave centre steps of 7.9 % and 8.1 % for the band0 and band1 bits but 17.6 % from band 3 to band 4. An operating-point sweep of the control current at every band (tt, ss and ff, transistors) showed why. The band0 step went from 13.9 % at vctrl = 0.2 vdd to 9.2 % at 0.8 vdd at tt (15.7 % to 9.0 % at ff), and the band2 stage gave a larger ratio at ss than at ff.

The band0 increment was a fixed current added to a trimmed one, so its share of the total moved with vctrl. The band2 stage's fin ratio had been picked by hand without a sweep at every band.

The trim now acts first, on its own stage, and each band bit scales a mirror stage of its own (x1.11, x1.24 and x1.52 measured), so the bands are geometric at every vctrl. Sized by fin ratio alone, this chain gave 12 to 22 % less increment per stage than the ratio, lost in the series switches and in the diode voltages that rise with the added current. The extra fins are therefore a fifth above the wanted ratio, and the switches have twice the fins of the device they switch. The same operating-point sweep now gives steps of 9.1 to 11.6 % in control current at every corner and at vctrl 0.2, 0.5 and 0.8 vdd. The ring_bands runs (transistors) give centre steps of 10.7 to 11.8 % at tt, 8.8 to 11.3 % at ss and 10.5 to 11.9 % at ff.
