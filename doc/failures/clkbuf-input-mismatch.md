# Clock buffer: input stage too small for the phase spacing

The first clock buffer had a 1n/2p input inverter and a 3n/4p output inverter. In the ring prototype's mismatch sweep at tt near 4 GHz (six seeds, threshold mismatch on the buffers only, transistors), the eight phase spacings at the buffer outputs spread with a sigma of about 1.5 ps, as much as the whole ring contributed. That alone would use most of the 5 ps allowed at 3 sigma.

The ring phases are current-starved and slow to cross mid-rail, so the 15 mV threshold sigma of a one-fin input device moves the buffer's switching instant by about a picosecond.

A 4n/6p input stage halved the buffer's share to about 0.75 ps sigma in the same sweep. The final buffer has a 6n/9p input stage, about 0.8 fF on each ring phase and the same on every phase, and an 8n/12p output stage, a fanout of 1.3. With it and the final ring, the mismatch sweep at tt (12 seeds, ring and buffers, transistors) gives 1.0 ps sigma over all eight spacings and at most 4.3 ps for the worst spacing's |mean| + 3 sigma.
