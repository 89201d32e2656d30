# Lane: margins that moved with round-off in the start codes

When the benches moved to committed decks and `cdr_deser` and `cdr_vi` gained their flop and unit subcircuits, the lane's smallest sampling margin went from 163.5, 149.0 and 134.0 mV at tt, ss and ff to 168.4, 153.4 and 136.2 mV in the release run on e424174, with 0 errors at every corner. The cells' flattened devices and nets were the same as before (548 and 130 devices), and the lane at tt started from the earlier start point (band 3 at 0.38074 V) on the new cells gave 163.46 mV, the figure of the runs before.

Two round-off sources moved the start. The fresh characterisation's V/I currents differed in their seventh digit, which moved the model's lock point to 0.38081 V, and the decks read their parameters back an ulp apart. The loop starts from the right frequency at an arbitrary phase, and the phase at pd_en is not a smooth function of the start codes (`lane-settle-acquisition.md`), so the bang-bang loop took another path and settled on another margin. No change to the design was needed. A margin that moves by a few mV with the start codes is the loop's acquisition, not a fault of the cells.
