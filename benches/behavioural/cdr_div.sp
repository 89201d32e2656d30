* behavioural Johnson divide-by-four
.subckt cdr_div in c1g0 c1g1 c1g2 c1g3 vdd vss
Xa bn in a vdd vss bdff
Xb a in b vdd vss bdff
Ban an vss V = v(vdd, vss) - v(a, vss)
Bbn bn vss V = v(vdd, vss) - v(b, vss)
Ra0 a c1g0 1
Rb1 b c1g1 1
Ra2 an c1g2 1
Rb3 bn c1g3 1
.ends cdr_div
