# Divider: c1g2 and c1g3 came late

The first divider took c1g0 and c1g1 from the slave nodes of its two flops through 2-fin inverters, and c1g2 and c1g3 from the outputs of the 1-fin slave inverters behind them. Run alone at 8.8 GHz in the deser bench at tt (transistors, tap through the bench's two-inverter buffer), c1g2 rose 122 ps after c1g1 where an input cycle is 114 ps, a phase spacing error of 11.3 ps. A scratch run of the same deck at ff gave 8.4 ps.

Each 1-fin slave inverter drove its keeper, the next flop's input and a 2-fin output inverter, so the extra stage in front of c1g2 and c1g3 was a slow one.

The slave inverters now have 2 fins. The deser bench (divider alone at 8.8 GHz, through cdr_clkbuf, transistors) gives a spacing error of 6.9 ps at tt, 4.8 ps at ff and 10.2 ps at ss. What is left is the one extra stage, which moves the capture edges of groups 2 and 3 by a few picoseconds inside a capture window of about 160 ps.
