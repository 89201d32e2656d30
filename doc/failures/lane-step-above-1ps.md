# Lane: time steps above 1 ps

With the transmitter's breakpoints gone, every step of the lane at tt sat at the 1 ps limit of its `.tran`, so the truncation error would have allowed longer ones. We tried raising the limit on the first 3 ns of the lane at tt (`benches/signoff/lane.py --slice`, decks edited by hand, transistors).

| Limit and method | Result |
|---|---|
| 2 ps, trapezoidal, KLU | ran to 3 ns, 1516 points, 35 % less CPU than at 1 ps |
| 2 ps, Gear | "Timestep too small" at 2.51 ns, node ibias |
| 3 ps, trapezoidal, KLU | "Timestep too small" at 0.28 ns, node ibias, after singular matrices at xring.ng |
| 3 ps, itl4=100 | the same point and node |
| 3 ps, Sparse | "Timestep too small" at 0.55 ns, singular at the internal nodes of the ring's gate-load devices |
| 3 ps, gmin=1e-10 | "Timestep too small" at 0.67 ns, the same devices |
| 5 ps | "Timestep too small" at 30 ps, node farp |

Once a step fails, ngspice cuts it by 8 down to 1e-24 s and never recovers: the matrix turns singular at the internal drain and thermal nodes of the ring's gate-load devices (drain, source and bulk on one rail), or at the ring's starving diode. The larger the limit, the sooner it happens, and 2 ps with Gear already fails within 3 ns, so 2 ps is at the edge at tt and unknown at ss and ff.

The lane keeps its 1 ps limit. The cost came down by removing the breakpoints instead.
