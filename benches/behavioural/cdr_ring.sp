* behavioural ring: phase integrator, eight phases, bands 10 % apart
.subckt cdr_ring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nbias vdd vss
Bband b vss V = (v(band0, vss) > 0.35 ? 1 : 0) + (v(band1, vss) > 0.35 ? 2 : 0) + (v(band2, vss) > 0.35 ? 4 : 0)
* cycles of the ring accumulate on phi, one volt a cycle
Bf vss phi I = (time > 0 ? 1 : 0)*4e9*pow(1.1, v(b, vss) - 3.5)*(1 + 0.575*(v(vctrl, vss) - 0.35))*1e-9
Cphi phi vss 1n
Rphi phi vss 1e15
B0 ph0 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss))))
B1 ph1 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 0.78539816)))
B2 ph2 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 1.5707963)))
B3 ph3 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 2.3561945)))
B4 ph4 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 3.1415927)))
B5 ph5 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 3.9269908)))
B6 ph6 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 4.712389)))
B7 ph7 vss V = v(vdd, vss)*0.5*(1 + tanh(20*sin(6.2831853*v(phi, vss) - 5.4977871)))
.ends cdr_ring
