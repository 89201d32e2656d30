# Detector: where the mismatch spread came from, and a wider mirror that leaked

A review found the detector's threshold at mean - 3 sigma 28.3 mV at ss with -40 °C, below the row's 30 mV, with a sigma of about 10 mV. Doubling the followers and the comparator's four devices brought the sigma at tt only from 9.3 to 9.2 mV. Mismatch on one group of devices at a time, with the same 20 seeds, then showed the replica pair as the largest part (5.4 mV), since its offset enters the threshold at about twice (design runs alone, transistors).

The replica pair now has 128 fins at the same current, with its tail resistor raised from 5.875k to 6.74k, because the wider pair's gate-source drop is nUt ln 2 lower. Sized at the three corners, where process and temperature move together, the replica follower's term then left 5 mV between -40 and 105 °C at tt. It is now sized at tt alone, 44 fins, and reads 66.0 and 65.6 mV at the two ends.

The comparator's pair and mirror both went to 512 fins. At tt the threshold then fell from 68.7 mV at 27 °C to 59.0 mV at 105 °C, and at ss it read 57.2 mV; the mirror alone at 512 did the same, most likely through its leakage hot, which we did not separate. With the pair at 512 and the mirror at 256 the threshold read 66.0 and 65.6 mV at -40 and 105 °C again. The sigma at tt is now 7.9 mV, and mean - 3 sigma at ss with -40 °C is 33.0 mV (CI run on 1d56164, and `doc/corners.md`).
