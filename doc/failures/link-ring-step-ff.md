# Ring characterisation at a 2 ps step failed at ff

The link model's ring table runs the ring with the lane's loads at a 2 ps step, which was within 0.013 % of a 1 ps run at tt for 0.6 of the CPU. At ff both halves of the band sweep stopped with "timestep too small" at 2 ps.

A half that stops that way now runs again at 1 ps (`benches/rxbench/link_params.py`, with a unit test of the retry), so ff costs about 680 CPU seconds against 370 to 490 at ss and tt.
