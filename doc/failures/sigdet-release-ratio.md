# Signal detector: no release with a 9-fin reference

The first detector compared its rectifier pair (4 fins a side) with a 9-fin reference at the gate diode's voltage, 1.125 times the pair by fin count for the release point, and 2 more fins switched in while released for the assert point. In the sigdet bench at tt (transistors, with a draft of the CTLE's offset loop then in the working tree) sd asserted 27 ps after the first data edge and then never fell: the run with the TX gone silent at its common mode ended with sd high 21 ns after the last edge, and the bench stopped there.

An operating point of the detector alone at tt gave the cause. The pair's drains sit at 0.45 V on the PMOS diode and the gate diode's at 0.22 V, so the pair drew 2.64 µA at rest against the 2.31 µA that its fins imply, and the mirror's copy rises further with its own drain voltage. The 9-fin reference carried 2.56 µA, less than the rectifier at rest, so once the switched fins dropped out nothing could pull compare back down.

With an 11-fin reference the bench released within 0.3 ns at the common mode. Its threshold search, on the detector alone, gave an assert threshold of 69.25 mV at tt, 86.5 mV at ss and 54.5 mV at ff, so ss sat 13.5 mV from the 100 mV limit while ff had 24.5 mV to spare. We took one fin back, and with 10 fins the search gives 59.5, 74.5 and 45.5 mV.
