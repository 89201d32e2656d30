# V/I characterisation: a DC sweep moved the table

The link characterisation's V/I part finds 77 operating points (idle, and each of the ten inputs high alone, at seven vctrl points). Each from scratch with gmin stepping, they took 21 to 25 CPU s a corner in CI, and the characterisation runs twelve times in CI. A `.dc` sweep of vctrl for each input pattern starts each point from the one before, and takes 2.4 to 2.6 CPU s at tt, ss and ff.

It moves the table within the solver's tolerances. At tt the up currents at 0.65 V went from 2.66560 to 2.66623 µA (0.024 %), a few others moved in the sixth digit, and the idle currents, 0.2 to 130 pA of leakage below the solver's current tolerance, moved by up to 20 %, one of them changing sign. Newton stops anywhere within its tolerances, and from another start it stops at another point.

We first kept the separate operating points so that the model's parameters stayed the same to their printed digits. To bring CI within its CPU budget we now take the sweep. Its start, stop and step go to ngspice as strings, because a number in a control variable keeps six digits, and the bench checks the swept levels against the points asked for. At tt the model bench moved as follows (`benches/signoff/link.py model --corner tt`, before in the CI run on 4b983b1, after on d989b6d), and cold lock, relock and the PRBS31 holds stayed as they were:

| Figure | Before | After |
|---|---|---|
| Lock vcap | 0.38081 V | 0.38075 V |
| Noisy margin | 154.65 mV | 155.06 mV |
| Jitter tolerance at 10 MHz | 10.9 UIpp | 10.65 UIpp |
| BER estimate (log10) | -270.8 | -270.72 |

The transistor lane starts from the model's lock, so its margins move with it: LANE_SENTENCE `model/tt.params` was made again with the sweep, and the logic bench on it gave the same figures (23 cases, 0 failures, one listed miss), with the largest count error of the listed miss at 0.79 counts against 0.62.
