* behavioural CTLE: one zero, two poles, fixed output common mode
.subckt cdr_ctle inp inn outp outn nbias vdd vss
.param zero_hz=2.2g pole_hz=9g gain=1.0
Ediff din vss inp inn 1
* zero: current through Cz adds a derivative path
Gprop vss x din vss 1m
Vz din zc 0
Cz zc vss {1m/(2*3.14159265*zero_hz)}
Fz vss x Vz 1
Rx x vss {gain*1k}
Cx x vss {1/(2*3.14159265*pole_hz*gain*1k)}
Ey y1 vss x vss 1
Ry y1 y 100
Cy y vss {1/(2*3.14159265*pole_hz*100)}
Bp outp vss V = 0.52 + 0.5*v(y, vss)
Bn outn vss V = 0.52 - 0.5*v(y, vss)
.ends cdr_ctle
