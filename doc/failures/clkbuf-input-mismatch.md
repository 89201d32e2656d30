# Clock buffer: input stage too small for the phase spacing

The first clock buffer had a 1n/2p input inverter and a 3n/4p output inverter. In the ring prototype's mismatch sweep at tt near 4 GHz (six seeds, threshold mismatch on the buffers only, transistors), the eight phase spacings at the buffer outputs spread with a sigma of about 1.5 ps, as much as the whole ring contributed. That alone would use most of the 5 ps allowed at 3 sigma.

The ring phases are current-starved and slow to cross mid-rail, so the 15 mV threshold sigma of a one-fin input device moves the buffer's switching instant by about a picosecond.

The input stage is now 4n/6p, which halved the buffer's share to about 0.75 ps sigma in the same sweep. It adds about 0.5 fF on each ring phase, the same on every phase. The output stage became 6n/8p so that the input stage still drives a fanout near 1.5.
