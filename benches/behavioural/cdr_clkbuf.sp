* behavioural clock buffer
.subckt cdr_clkbuf in out vdd vss
Bo o vss V = v(vdd, vss)*0.5*(1 + tanh(40*(v(in, vss) - 0.5*v(vdd, vss))))
Ro o out 100
Co out vss 5f
.ends cdr_clkbuf
