# Deserialiser: no operating point at ff

The first deserialiser bench started every run from an operating point. At ff (-40 °C) ngspice found none for the deserialiser and its bench (gmin stepping, source stepping and the transient operating point all failed, with NaN on every node), while the same deck solved at tt. A chain of static flops with a held clock showed the same at ff: four flops solved and sixteen did not, with or without `rshunt` of 1e12 or 1e14 Ω, a smaller `gmin` or more iterations.

Every flop holds one of its two latches closed at DC, and its keeper stacks leave nodes between two devices that are off, whose leakage at -40 °C is tiny. We did not isolate the cause further than that. The circuit itself is sound, because the same flops run in transient at ff.

The bench now ramps every supply from zero over 100 ps, so the operating point is the trivial one at 0 V and each flop powers up in its own state. The checked runs at ff then gave no errors (deser bench, ff, transistors). A deck that must start from an operating point can instead give `.ic` to every node of every flop, the keeper stack nodes included. That solved the sixteen-flop chain at ff, while `.ic` on the slave nodes alone did not. An `rshunt` of 1e10 Ω also let the whole ff deck solve, but it puts 10 GΩ on every node of whatever else the deck holds, so we did not use it.
