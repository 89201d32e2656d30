* behavioural sampler: master-slave sample of the input sign at the rising clock edge
.subckt cdr_sampler inp inn clk outp outn vdd vss
Ein a vss inp inn 1
Sm a m vdd clk track
Cm m vss 10f
Em m2 vss m vss 1
Ss m2 s clk vss track
Cs s vss 10f
Bp outp vss V = v(vdd, vss)*0.5*(1 + tanh(2000*v(s, vss)))
Bn outn vss V = v(vdd, vss)*0.5*(1 - tanh(2000*v(s, vss)))
.model track sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends cdr_sampler
