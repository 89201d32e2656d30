# Clock phases: band probe window shorter than two periods

The first whole clock_phases run at tt stopped in the band search with "phase 5 has 1 rising edges from 2e-10 s to 7e-10 s". The probe had measured band 3 at 0.35 vdd, where the ring runs at 3.68 GHz (272 ps), and it asked every phase for two rising edges in a 0.5 ns window. A period that long leaves some phases with one edge in such a window.

We now take the frequency from the phases that do have two edges in the window, one at least, and check that they agree within 1 %, as the ring characterisation does. The window is 0.45 ns, which holds two edges of some phase for any ring faster than 2.2 GHz.
