* sampler bench supplies and its inverter
.subckt bench_inverter a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=21n nfin={n}
Np y a vdd vdd pmos_lvt l=21n nfin={p}
.ends bench_inverter

* supplies
Vsampler vdd 0 {vdd}
Vbench vbench 0 {vdd}
