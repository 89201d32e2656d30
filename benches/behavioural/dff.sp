* behavioural edge-triggered flop and latch, full-swing output
.subckt bdff d clk q vdd vss
Sm d m vdd clk track
Cm m vss 10f
Em m2 vss m vss 1
Ss m2 s clk vss track
Cs s vss 10f
Bq q vss V = v(vdd, vss)*0.5*(1 + tanh(40*(v(s, vss) - 0.5*v(vdd, vss))))
.model track sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends bdff
.subckt blatch d clk q vdd vss
Sm d m clk vss track
Cm m vss 10f
Bq q vss V = v(vdd, vss)*0.5*(1 + tanh(40*(v(m, vss) - 0.5*v(vdd, vss))))
.model track sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends blatch
