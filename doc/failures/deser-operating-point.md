# Deserialiser: no operating point at ff

The first deserialiser bench started every run from an operating point. At ff (-40 °C) ngspice found none for the deserialiser and its bench (gmin stepping, source stepping and the transient operating point all failed, with NaN on every node), while the same deck solved at tt. A chain of static flops with a held clock showed the same at ff: four flops solved and sixteen did not, with or without `rshunt` of 1e12 or 1e14 Ω, a smaller `gmin` or more iterations.

Every flop holds one of its two latches closed at DC, and at -40 °C the gain of those loops is so high that Newton's method does not settle on any of their states. The circuit itself is sound: the same flops run in transient at ff.

The bench now ramps every supply from zero over 100 ps, so the operating point is the trivial one at 0 V and each flop powers up in its own state. The checked runs at ff then gave no errors (deser bench, ff, transistors). A deck that must start from an operating point can set the flops' nodes with `.ic` instead.
