# Sigdet benches at the crossed corners

When the detector's two benches first ran in `make crossed-corners` (on 411ae5a), two of eight runs stopped before they gave figures.

The sigdet bench sent each clock pattern for 64 bits, 4 ns, and measured the assert up to the run's end. At ss with -40 °C and at ss with the passives at 0.8 the detector asserted on 1010 later than that, at 4.66 and 6.17 ns, inside the rows' 20 ns, and the bench stopped with "sd is low at the last data edge". At ss on the locked corner it had asserted 3.31 ns after the first edge, with 3.5 ns to spare. A pattern now runs for the rows' 20 ns and 2 ns more, and its run stops once sd passes 0.9 of the supply, so it costs less than before.

The mismatch bench finds the nominal cell's silent state with an operating point, first plain and then with optran. In design runs of its functions over 24 crossings, at ss and at ff with 105 °C, 0.735 V and the passives at 1.2, both failed on ibias. A third attempt starts the output stage from its silent state with .nodeset, and at both corners it converged (design runs alone on 1d56164, transistors).

With the pattern runs mended, all eight runs of `make crossed-corners` gave figures (`doc/corners.md`).
