# Signal detector path runs: a 5 ps step is cheaper at tt and ss and dearer at ff

To make the path runs cheaper we tried a 5 ps step limit ahead of today's 3 ps. At tt and ss it ran through in 6418 time points against 10689, and a pair of runs took 94 CPU s against 138 s at ss under the same load. Assert and release moved by 0.1 % or less:

| Corner | Figure | 3 ps | 5 ps |
|---|---|---|---|
| tt | assert | 0.26650 ns | 0.26624 ns |
| tt | release, held | 11.6128 ns | 11.6182 ns |
| tt | release, common mode | 5.0342 ns | 5.0370 ns |
| ss | assert | 0.65139 ns | 0.65132 ns |
| ss | release, held | 14.7223 ns | 14.7258 ns |
| ss | release, common mode | 6.0664 ns | 6.0663 ns |

At ff both runs stopped with "timestep too small" on node farp at 25 ps, as the first bench did at 4 and 5 ps. The stop costs little simulated time, but the operating point ahead of it needs source stepping at ff, so each stopped run cost 9 CPU s before the 3 ps run started.

A pair of runs saved 44 CPU s at ss and cost 19 s more at ff, and the figures moved, so the path runs stay at 3 ps at every corner. The link characterisation would have paid the ff cost four times in a CI run, and its CPU at ff is the figure we aim to keep under 400 s.
