# Ring runs at 2 ps still stop at ff, and no solver setting mends them

The ring table runs at 2 ps and runs a part again at 1 ps when it stops with "Timestep too small" (`link-ring-step-ff.md`). With the sampler clocks and the divider inputs as measured capacitances, the link model's table at ff still stopped at 2 ps in three of its four parts, between 0.34 and 4.8 ns, with the trouble on ibias or nbias after singular-matrix warnings at the internal drain node of a gate-load PMOS (`xring.nloadp3`, `xring.nloadp5`).

We tried solver settings on the part of bands 4 and 5, which stopped first, at 2 ps with KLU unless the table says otherwise. Each run was stopped where it failed, so none of them says whether the setting would move the table.

| Setting | Stopped at | Trouble on |
|---|---|---|
| none | 0.34 ns | nbias |
| `rshunt=1e12` | 1.56 ns | pbias, singular at xring.pg |
| `rshunt=1e9` | 0.98 ns | xring.pt |
| `method=gear` | 2.81 ns | pbias |
| `rshunt=1e12`, `method=gear` | 2.61 ns | ibias |
| `trtol=1` | 0.34 ns | nbias |
| `reltol=1e-4` | 0.59 ns | pbias |
| `xmu=0.4` | 1.17 ns | pbias |
| `abstol=1e-10`, `vntol=1e-5` | 2.31 ns | pbias |
| Sparse | 2.74 ns | pbias |

In the run without a setting, written out node by node up to its stop, every accepted step was 2 ps and no node had left the rails; the step that failed then did not converge at any size down to 2.5e-24 s. The same parts stopped with the samplers and dividers in place, so the failure is in the ring and its bias rather than in the loads, and the 1 ps retry stays. With it the link model's table took 320 CPU seconds at ff against 174 to 186 at tt and 177 at ss (`link_params.run_ring`, two or three runs at once). ring_bands' held tables and start-ups, which carry no tap buffers and run other vctrl points, ran through at 2 ps at ff.
