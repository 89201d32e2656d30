* CTLE front end from the pads: supplies, bench bias, termination and CTLE
Vsupply vdd 0 {vdd}
Vbias_supply vbias 0 {vdd}
Ibias vbias ibias 2e-05

Xbias ibias vdd 0 nbias pbias vcm cdr_bias
Xterm padp padn vcm 0 cdr_term
Xctle padp padn outp outn nbias vdd 0 cdr_ctle

* a logic input, the load on each sampler output
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input
