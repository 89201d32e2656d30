# CTLE offset: a correction behind the input pair

We first meant to cancel the shift at the output, with a small integrator driving an auxiliary pair on the CTLE's loads. A DC sweep of the CTLE before the loop, with its inputs at vcm ± vd/2, showed what the input pair does with the 200 mV still at its gates: its small-signal gain at vd = −0.2 V falls from 1.12 to 0.95 at tt and from 0.99 to 0.79 at ss, and at −0.4 V, where a −1 bit then sits, to 0.21 and 0.18. The ctle_eye bench at ss with a 200 mV DC source in series with the CTLE's inputs gave an eye of 251 mV against 349 mV without it. The eye height does not depend on the threshold, so that is what a perfect correction at the output would leave.

The auxiliary pair would also have to steer the whole output shift: 0.22 V over 300 Ω, or 0.73 mA at tt, and about 1.0 mA at ff (0.239 V over 240 Ω), beside the stage's 1.17 mA. Its common-mode current would pull the output common mode down by about 0.13 V unless the loads were rescaled and the stage's current raised with them. An auxiliary pair on the input pair's sources (100 fins a side, with ideal correction voltages in the same DC sweep) nulled the output at tt with both sources at 0.226 V, which leaves the input device whose gate sits 0.1 V low with 0.13 V of VGS, nearly off.

The shift sits at the pads, and any correction behind the pair leaves the pair's operating point off balance for as long as the module's capacitors hold the shift.

We take it out ahead of the pair instead. Each gate sits behind a 0.5 pF capacitor and is biased at 0.65 vdd through 80 kΩ, so the capacitor integrates the resistor's current until the gate is back at its bias, with no residue. The ctle_offset bench gives a recovery within 10 % in 95, 137 and 62 ns at tt, ss and ff, and the gate bias divider adds 12 µW at tt.
