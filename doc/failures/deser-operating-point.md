# Deserialiser: no operating point at ff

The first deserialiser bench started every run from an operating point. At ff (-40 °C) ngspice found none for the deserialiser and its bench (gmin stepping, source stepping and the transient operating point all failed, with NaN on every node), while the same deck solved at tt. A chain of static flops with a held clock showed the same at ff: four flops solved and sixteen did not, with or without `rshunt` of 1e12 or 1e14 Ω, a smaller `gmin` or more iterations.

Every flop holds one of its two latches closed at DC, and its keeper stacks leave nodes between two devices that are off, whose leakage at -40 °C is tiny. We did not isolate the cause further than that. The circuit itself is sound, because the same flops run in transient at ff.

The bench now ramps every supply from zero over 100 ps, so the operating point is the trivial one at 0 V and each flop powers up in its own state. The checked runs at ff then gave no errors (deser bench, ff, transistors). A deck that must start from an operating point can instead give `.ic` to every node of every flop, the keeper stack nodes included. That solved the sixteen-flop chain at ff, while `.ic` on the slave nodes alone did not. An `rshunt` of 1e10 Ω also let the whole ff deck solve, but it puts 10 GΩ on every node of whatever else the deck holds, so we did not use it.

## The divider's forced start states at ss and -40 °C

The divider-alone runs force each of the four start states with `.ic`. At first they forced the slave nodes only (s1, sb1, s2, sb2). At ss and -40 °C (a crossed corner), state 10 then failed at the initial time point ("timestep too small, trouble with node ph_in"), with a `.nodeset` in place of `.ic` as well, while the other three states and the free operating point solved. The tap starts high, so the slaves are open and each slave follows its master, and the masters, left to the operating point, were fighting the forced slaves. Forcing the masters and the feedback inverter to the same state as well (m = q, mb = not q, fb = not q2) solved all four states there, but then state 11 failed the same way at ss with the passives at 0.8. As the first section found for the flop chain, every node of both flops now gets its `.ic`, the keeper stacks included: a holding master's stack nodes follow m, and an open slave's sit at 0 and vdd. All four states then ran at both crossings, each output started in its forced state, and the divider gave no errors (runs of the failing decks with the new `.ic`).
