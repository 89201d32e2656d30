* behavioural 4:16 deserialiser
.subckt cdr_deser d0 d1 d2 d3 ph c1g0 c1g1 c1g2 c1g3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk1g vdd vss
Xr0 d0 ph a0 vdd vss bdff
Xr1 d1 ph a1 vdd vss bdff
Ra2 d2 a2 1
Ra3 d3 a3 1
* groups 0 to 2 hold their ring cycle; group 3 is taken live by the output register
Xg00 a0 c1g0 g0 vdd vss bdff
Xg01 a1 c1g0 g1 vdd vss bdff
Xg02 a2 c1g0 g2 vdd vss bdff
Xg03 a3 c1g0 g3 vdd vss bdff
Xg10 a0 c1g1 g4 vdd vss bdff
Xg11 a1 c1g1 g5 vdd vss bdff
Xg12 a2 c1g1 g6 vdd vss bdff
Xg13 a3 c1g1 g7 vdd vss bdff
Xg20 a0 c1g2 g8 vdd vss bdff
Xg21 a1 c1g2 g9 vdd vss bdff
Xg22 a2 c1g2 g10 vdd vss bdff
Xg23 a3 c1g2 g11 vdd vss bdff
Rg30 a0 g12 1
Rg31 a1 g13 1
Rg32 a2 g14 1
Rg33 a3 g15 1
Bclkn clkn vss V = v(vdd, vss) - v(c1g1, vss)
Xq0 g0 clkn q0 vdd vss bdff
Xq1 g1 clkn q1 vdd vss bdff
Xq2 g2 clkn q2 vdd vss bdff
Xq3 g3 clkn q3 vdd vss bdff
Xq4 g4 clkn q4 vdd vss bdff
Xq5 g5 clkn q5 vdd vss bdff
Xq6 g6 clkn q6 vdd vss bdff
Xq7 g7 clkn q7 vdd vss bdff
Xq8 g8 clkn q8 vdd vss bdff
Xq9 g9 clkn q9 vdd vss bdff
Xq10 g10 clkn q10 vdd vss bdff
Xq11 g11 clkn q11 vdd vss bdff
Xq12 g12 clkn q12 vdd vss bdff
Xq13 g13 clkn q13 vdd vss bdff
Xq14 g14 clkn q14 vdd vss bdff
Xq15 g15 clkn q15 vdd vss bdff
Rclk c1g1 clk1g 1
.ends cdr_deser
