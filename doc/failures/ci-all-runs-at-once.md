# CI: every run of the spec group at once was slower

At `-j 16` the sign-off run on b659d54 started the lanes at wire_scale 1 at once and the last lane at wire_scale 2 only 13 minutes in, because the lanes at wire_scale 2 come late in the rows' order. Its transient ended about 39 minutes in, just after the niced runs, and `.ci/run` took 40.8 minutes.

We tried `-j 40`, which starts all 34 runs of the spec group at once. The six lanes' characterisations then ran at nice 0 against some 60 niced ngspice runs, and the lanes reached their transients 7 to 10 minutes in, against 4 to 5 minutes for the first three at `-j 16`. With six lanes holding six cores from then on, the other runs had two cores between them. At 30 minutes every lane was still running, and no model, sigdet, ctle_eye or clock_phases run and only one ring_bands run had ended, so we stopped the run.

Sign-off stays at `-j 16`.
