# V/I: pump current 8 % high once the real bias cell was used

The pump was first sized against a stand-in bias and a local reference diode that was an exact copy of each pump stack. With cdr_bias in the deck, a DC sweep at tt (transistors) gave 4.31 µA sourcing and 4.30 µA sinking at vdd/2, and 4.38 µA at 0.1 V.

The 1-fin input devices that copy nbias and pbias see about 0.1 V more drain-source voltage than the diodes in cdr_bias, so they carry more than the 4 µA of a bias fin.

The reference diodes now have 25 fins a device against 24 in each pump stack. The loop_blocks bench at tt then gives 4.15 µA sourcing and 4.13 µA sinking at vdd/2, with every unit within 7.6 % of 4 µA over the output range.
