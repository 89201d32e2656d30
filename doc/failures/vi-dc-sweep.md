# V/I characterisation: a DC sweep moved the table

The link characterisation's V/I part finds 77 operating points (idle, and each of the ten inputs high alone, at seven vctrl points). Each from scratch with gmin stepping, they took 21 to 25 CPU s a corner in CI, and the characterisation runs twelve times in CI. A `.dc` sweep of vctrl for each input pattern starts each point from the one before, and takes 2.4 to 2.6 CPU s at tt, ss and ff.

It moves the table within the solver's tolerances. At tt the up currents at 0.65 V went from 2.66560 to 2.66623 µA (0.024 %), a few others moved in the sixth digit, and the idle currents, 0.2 to 130 pA of leakage below the solver's current tolerance, moved by up to 20 %, one of them changing sign. Newton stops anywhere within its tolerances, and from another start it stops at another point.

We first kept the separate operating points so that the model's parameters stayed the same to their printed digits. To bring CI within its CPU budget we now take the sweep. Its start, stop and step go to ngspice as strings, because a number in a control variable keeps six digits, and the bench checks the swept levels against the points asked for. The model's and the lane's figures moved as follows between the CI run on 4b983b1, which gave the release run's figures, and the CI run on ad6c31a. Cold lock, the PRBS7 relock and the PRBS31 holds stayed as they were, and so did every other row.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock vcap (V) | 0.38081 to 0.38075 | 0.32666 to 0.32651 | 0.30428 to 0.30424 |
| Noisy margin, model (mV) | 154.65 to 155.06 | 141.08 to 140.19 | 135.61 to 135.82 |
| Jitter tolerance at 10 MHz (UIpp) | 10.9 to 10.65 | 7.85 to 7.9 | 16 to 16 |
| BER estimate (log10) | -270.8 to -270.72 | -123.11 to -121.76 | -759.55 to -757.83 |
| Relock with PRBS31 (µs) | 0.354 to 0.354 | 0.446 to 0.446 | 0.446 to 0.614 |
| Lane sampling margin (mV) | 168.4 to 168.5 | 153.4 to 150.4 | 136.2 to 135.4 |
| Margin agreement (%) | 2.51 to 2.82 | 1.08 to 0.90 | 7.51 to 8.09 |

The lane starts from the model's lock, and a start a fraction of a millivolt away gives another bang-bang path (`lane-margin-round-off.md`). At ff the worst PRBS31 relock came after the 1 µs idle in both runs; we have not traced why it took 0.17 µs longer, and it stays well within its 2 µs. `model/tt.params` was made again with the sweep, and the logic bench on it gave the same figures (23 cases, 0 failures, one listed miss), with the largest count error of the listed miss at 0.79 counts against 0.62.
