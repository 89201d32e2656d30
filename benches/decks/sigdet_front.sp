* front end of ctle_eye_front.sp up to the CTLE, with a soft bench current; each deck places the CTLE
Vsupply vdd 0 {vdd}
Vbias_supply vbias 0 {vdd}
* The bench current falls off within 0.1 V of its supply, which an ideal source does not, so the
* operating point finds no NaN at ibias. Where the bias sits it moves by less than 1e-5.
Bbias vbias ibias I = 2e-05 * (1 - exp(-(v(vbias) - v(ibias)) / 0.025))

Xbias ibias vdd 0 nbias pbias vcm cdr_bias
Xterm padp padn vcm 0 cdr_term

* a logic input, the load on each sampler output
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input
