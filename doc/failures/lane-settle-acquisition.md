# Lane: compared words that began before the loop had acquired

We wanted to compare the lane's words sooner after pd_en and so shorten the run. We ran the lane at tt, ss and ff from the model's start codes (band 3 at 0.3811 V, band 4 at 0.326 V, band 3 at 0.305 V; `benches/signoff/lane.py --start`, transistors, six settle words as before) and measured the sixteen compared words after every settle that the runs held (`--windows`). A second run at each corner started 0.2 mV higher, or at 0.38087 V at tt, the model's lock with `model/tt.params`, and ran three words longer; a third at tt ran to 35 ns.

| Settle words | tt, 0.3811 V | tt, 0.38087 V | ss, 0.326 V | ss, 0.3262 V | ff, 0.305 V | ff, 0.3052 V |
|---|---|---|---|---|---|---|
| 4 | 153.41 | 147.82 | 148.83 | 151.08 | 119.57 | 92.35 |
| 5 | 153.41 | 171.67 | 148.83 | 151.08 | 137.75 | 129.59 |
| 6, the settle before | 153.41 | 171.67 | 148.83 | 151.08 | 137.75 | 129.59 |
| 7 | 157.68 | 171.67 | 148.83 | 154.67 | 137.75 | 129.59 |
| 8 | 168.53 | 171.67 | 152.95 | 154.67 | 137.75 | 129.59 |
| 9 | 170.08 | 171.67 | not run | 154.67 | not run | 129.59 |
| 10 and 11 | 170.08 | 171.67 | not run | 154.67 | not run | 133.65 |
| 12 to 18 | 170.08 | not run | not run | not run | not run | not run |
| phase from lock at pd_en (UI) | 0.40 | 0.30 | 0.19 | 0.22 | 0.49 | 0.45 |

The smallest sampling margin (mV) of each window is shown. Errors were 0 from the third word after pd_en on in every run, and the energy moved by under 0.2 % between windows. The margin did not settle as soon. The loop starts from the right frequency but an arbitrary phase: at tt from 0.3811 V the data instants sat 0.40 UI from their lock point when pd_en rose, slewed at up to 0.13 UI/ns, three times what the proportional step alone gives, because vctrl had risen by 11 mV within 2 ns, and overshot by 0.10 UI around 6 ns. Six settle words put the first margin instant at 6.0 ns, inside that overshoot, so the margin was 17 mV below the settled 170.1 mV. At ff from 0.3052 V the overshoot lasted from 7 to 10 ns and gave 129.6 mV, against 133.7 mV once it had passed.

The phase at pd_en is not a smooth function of the start codes. The ring starts from p = n, a latch that its skip inverters break, and 0.2 mV of vcap moved the phase at pd_en by 0.30 UI at tt and 0.41 UI at ss, so how long the loop takes to acquire changes from one start to the next. The tt run from 0.38087 V gave 171.67 mV, the 171.7 mV of the CI run on 80f9225, so that run most likely started there too.

So six settle words were too few, not too many, and no settle shorter than six holds the figures. The lane now skips eight words after pd_en, the fewest whose margin lies within the 3.7 mV null spread of the later windows' in the three runs from the model's start codes, and stops 0.15 ns after the latest time the last compared word can be taken, instead of a word and 0.6 ns after it. The run goes from 25.1 to 25.65 ns. Eight words miss by 0.4 mV at ff from 0.3052 V, and ten would hold all six runs for another 2 ns a run. A start near half a UI from lock could take longer still.
