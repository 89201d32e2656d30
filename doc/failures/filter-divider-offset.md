# Filter: the park divider sat 8 mV low

The first park divider had two 10 kΩ legs switched by a 4-fin PMOS at the top and a 4-fin NMOS at the bottom. The loop_blocks bench at tt (transistors) parked vctrl at 0.342 V against 0.350 V.

The PMOS switch had about 450 Ω more on-resistance than the NMOS, which pulled the centre down.

A 6-fin PMOS balances them. The same bench parks at 0.352 V at tt, 2.2 mV from vdd/2, and within 3.5 mV at ss and ff.
