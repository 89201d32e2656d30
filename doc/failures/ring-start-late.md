# Ring table: a ring that starts after its first window

The ring table runs every band and vctrl point in one transient from p = n, and its first window opens at 1.5 ns. At ff with the passives at 1.2 (a crossed corner), the held-band table at 105 °C starts with band 0 at vctrl 0.1 V, the lowest current of any run, and the ring settled only 1.94 ns in, so ring_bands stopped with "the ring settled at 1.94e-09 s, after its first window opened".

The start is not a row, and the sequencer gives the bias 0.2 µs, so we mended the bench: a ring that settles after its first window opened runs once more with its first window at the first multiple of 1.5 ns that lies 0.2 ns past its start (3.0 ns there). Runs that start in time are as before. ring_bands then gave band_error_pct 0 and held_band_error_pct 0 at that crossing (`make crossed-corners`, ff_passives_high, transistors).
