# Signal detector bench: runs that stopped at ff

The bench ran at tt and ss and stopped at ff (0.735 V, -40 °C, spreads 0.8) four times before it ran through (transistors, with drafts of the CTLE's offset loop then in the working tree).

| Run | Stop | Change |
|---|---|---|
| path runs, KLU, 5 ps and then 2 ps limit | "Transient op failed", node farp | `.options rshunt=1e9`, as in the lane |
| path runs, rshunt, 4 and 5 ps limit | "Timestep too small" at 25 to 41 ps, node farp; Gear and trtol=1 stop there too | 3 ps, which ran in 0.56 of the CPU of 2 ps; a run that stops so runs again at 2 ps and then 1 ps |
| threshold runs, 5 ps limit | "Timestep too small" at 2.29 ns, node ibias, where the bench current meets its diode | `.options rshunt=1e9`; Gear also ran |
| `.noise` run | no operating point | `.options rshunt=1e9` in the noise deck too |

With clocked samplers (`--clocked-samplers`, outside sign-off) the path runs at ff stop at 2 and 3 ps on node farp as well, with KLU or the default solver, and run through at 1 ps. The 1 GΩ shunts move the detector's 1 MΩ gate nodes by 0.2 mV, the same on both sides.
