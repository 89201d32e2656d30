* Loop filter: series R and C, ripple cap, and a switch that parks the control line at vdd/2
.subckt cdr_filter vctrl vctrl_rst vdd vss

* proportional path and integrator
Rzero vctrl vcap {1k*rspread}
Cint vcap vss {3.2p*cspread}

* ripple cap, C/20
Cripple vctrl vss {0.16p*cspread}

* reset inverter
* 1 fin: drives two switch gates
Nrst_invn rst_b vctrl_rst vss vss nmos_lvt l=21n nfin=1
Nrst_invp rst_b vctrl_rst vdd vdd pmos_lvt l=21n nfin=1

* park divider, powered only while parked
* 6 and 4 fins: equal on-resistance, so the divider stays centred
Ndiv_top div_top rst_b vdd vdd pmos_lvt l=21n nfin=6
Ndiv_bot div_bot vctrl_rst vss vss nmos_lvt l=21n nfin=4
Rdiv_top div_top mid {10k*rspread}
Rdiv_bot mid div_bot {10k*rspread}

* Keeper that holds mid at vdd/2 against the leakage of the off divider. The off park
* switch then has vdd/2 on one side, which cuts off its NMOS at low vcap and its PMOS at high vcap.
Rkeep_top vdd mid {500k*rspread}
Rkeep_bot mid vss {500k*rspread}

* park switch on vcap, vctrl follows through Rzero
* 2 fins: about 5 kOhm at vdd/2, like the divider, and a small leak when off
Npark_n vcap vctrl_rst mid vss nmos_lvt l=21n nfin=2
Npark_p vcap rst_b mid vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_vcap vcap vss {0.15f*wire_scale}
Cw_rst_b rst_b vss {0.15f*wire_scale}
Cw_div_top div_top vss {0.15f*wire_scale}
Cw_div_bot div_bot vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
.ends
