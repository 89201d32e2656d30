# Ring: keeper-only stages latched with p = n

The first ring had four pseudo-differential stages of current-starved inverters, with a cross-coupled keeper in each stage at a quarter of the main inverter's strength (prototype deck at tt with seeded threshold mismatch on every device, transistors). Started from p = n at vdd/2, the second seed never oscillated, both with 32-fin and with 64-fin starving devices. Its stages settled alternately high and low, with p = n inside each stage, and stayed there for the whole 2.5 ns run. An eighth-strength keeper was worse: the ring failed to start at two of four control currents even without mismatch.

The eight inverters form one even loop, so the pattern 1, 0, 1, 0 with p = n is a DC state. In that state every node is held by its main inverter and pushed the other way by its keeper alone. A keeper weak enough to let the ring switch can't break the state, and one strong enough to break it stops the ring.

Each phase now has a third starved inverter, driven from the phase two places ahead, ph(k+2). In normal running that input leads ph(k) by one stage, so the skip inverter adds to the main one and speeds the ring. In the p = n state it pulls against the main inverter, and together with the keeper (3/4 and 1/2 of main) it outweighs it. Every seeded start we ran afterwards oscillated in the right mode. A skip inverter as strong as main with a quarter-strength keeper also broke the latch, but two of eight seeds then ran near 1.9 GHz with the phases out of order, so we kept 3/4 and 1/2. Every ring_bands run now starts from that latch itself, with p = n in every stage and the stages alternately at vdd and 0, so the bench checks the fix each time it runs.
