* Non-inverting clock buffer from a ring phase to a sampler clock
.subckt cdr_clkbuf in out vdd vss

* input stage
* 6n/9p: the buffers' share of phase-spacing sigma falls with input fins (mismatch sweep); 0.8 fF on the phase
Ninn mid in vss vss nmos_lvt l=21n nfin=6
Ninp mid in vdd vdd pmos_lvt l=21n nfin=9

* output stage
* 8n/12p: fanout 1.3 from the input stage
Noutn out mid vss vss nmos_lvt l=21n nfin=8
Noutp out mid vdd vdd pmos_lvt l=21n nfin=12

Cw_mid mid vss {0.15f*wire_scale}
.ends
