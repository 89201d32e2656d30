# CTLE offset bench: the step run stopped on the channel's T line

The step run holds the TX at a level for 500 ns after its step, which at the 1 ps largest step of the eye runs would take about 39 minutes of CPU (279 s for the first 60 ns at tt). With larger steps ngspice stopped with "timestep too small" at the channel's output node, and not in any order we could predict: with Gear at 10 and 20 ps and with the trapezoidal rule at 5, 20 and 100 ps, but not with Gear at 50, 100 or 200 ps at any of tt, ss and ff. A PWL transmitter stopped with Gear at 50 and 100 ps just after its step's last corner. A B-source transmitter ran, but its pwl() carries the last segment's slope on past the last corner, and the pads drifted to −7.7 V differential by 40 ns.

The T line behind the channel's ladder is what stops, and the PWL source's breakpoints make it worse.

The step run now uses B-source legs with a last corner at the level held past the stop time, Gear, and a largest step of 100 ps, and runs again at 200 ps and then 50 ps if it stops on a tiny step. Over the first 60 ns at tt this run gave the CTLE output within 0.2 mV of the PWL transmitter with the trapezoidal rule at 3 ps, in 3.7 s of CPU against 104 s. The PRBS7 run keeps the trapezoidal rule at 2 ps with the same B-source legs, which gave the same wander as the PWL transmitter (5.54 mV at tt) in 65 s against about 220 s.
