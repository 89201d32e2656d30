# Signal detector output dipped with the data

The first detector had no filter after its rectifier. The rectified current falls back to its resting value at every zero crossing of the CTLE output, and the compare node followed it within tens of picoseconds. Over PRBS7 at ff, sd fell to 0.396 V, 29 mV above half the 0.735 V supply, though it never crossed it (sigdet bench, path runs at ff, the lowest sd between the first rise and the last fall). A glitch there would reach the logic's synchroniser and drop pd_en for a reference tick.

We put 10 fF on the compare node, which slows it against the microamp-level currents, and sd now stays above 0.437 V (common mode case) and 0.448 V (held case) at ff. Assert grew from 0.02 to 0.12 ns at ff and from 0.07 to 0.65 ns at ss, and the held-level release from 9.98 to 14.72 ns at ss, inside the 20 ns row (`python3 benches/signoff/sigdet.py --corner ff` and `--corner ss`). A larger capacitor would take the ss release too close to 20 ns.
