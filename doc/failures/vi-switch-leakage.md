# V/I: off switches leaked more than the 1 nA budget at ss

With the source stacks fixed, the first switched units put one 1-fin switch between the stack and vctrl. A DC run of one unit at ss, 105 °C (transistors) with the switches off gave 0.8 to 1.1 nA through the NMOS side and 1.6 to 2.8 nA through the PMOS side, and five units would leak several nA. Stacking the switches three deep still left 0.56 to 0.72 nA on the PMOS side of each unit. Moving the switch to the supply side of the stack cut the on current from 4 µA to 2.5 µA, because its drop subtracts from the gate-source voltage of a weakly inverted stack.

In an off unit the stack pulls its drain to the rail, so the off switch has the full supply across it with zero gate-source voltage, and at 105 °C a single LVT fin leaks 1.0 nA (NMOS) to 2.3 nA (PMOS) with 0.35 V across it.

We now steer each unit's current into a dump node that a small buffer holds at vctrl. An off output switch then has almost no voltage across it and both of its terminals near vctrl, so its gate is reverse biased by vctrl (NMOS) or by vdd - vctrl (PMOS). The stack nodes also stop swinging, which keeps the charge of a short pulse close to I times its width. The loop_blocks bench at ss gives 0.25 nA of leakage at worst, over 0.1 V to vdd - 0.1 V, with all inputs low.
