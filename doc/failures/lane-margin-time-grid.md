# Lane: the sampling margin follows the time grid

We wanted every solver setting of the lane to leave its figures alone: no errors, the same bits compared, the margin within 1 mV and the energy within 1 %. Driving the transmitter's legs from B sources with the same PWL corners took the breakpoints out and cut the CPU by 2.5 times, but the margin moved by more than 1 mV. These are whole runs at tt from band 3 and vcap 0.3811 V (`benches/signoff/lane.py --start 3 0.3811`, transistors, pd_en released at 1.5 ns).

| Run | Errors | Bits | Energy (pJ/bit) | Margin (mV) | Final vctrl (V) |
|---|---|---|---|---|---|
| PWL transmitter, the settings before | 0 | 256 | 0.1879 | 169.74 | 0.3769 |
| B-source transmitter, the settings kept | 0 | 256 | 0.1879 | 173.44 | 0.3713 |
| the same, the sixteen load instances in reverse order | 0 | 256 | 0.1879 | 173.44 | 0.3713 |
| the same, the transmitter started 10 fs later | 0 | 256 | 0.1879 | 170.45 | 0.3821 |

The ring runs at the same frequency to 0.005 % in both, and vctrl agrees to 0.02 mV for 3.5 ns after pd_en rises. Then one decision of the bang-bang loop falls the other way, and from there the two runs dither differently. In the compared window their clocks differ by up to 1.4 ps. The smallest margin sits where the CTLE output slopes at 3.4 mV/ps, so a 1.1 ps later instant gives 3.7 mV more. A 10 fs shift of the transmitter, which changes nothing physical, moves the margin by 3.0 mV in the same way, while reordering the netlist, which changes only round-off, moves nothing.

So any change of the time grid moves the margin by a few millivolts, and a 1 mV tolerance can't tell a worse solver from a different dither. We kept the B sources and judge a setting by the spread that a null change gives: errors and bits equal, energy within 0.1 %, and the margin within the 3.7 mV that the runs above span.
