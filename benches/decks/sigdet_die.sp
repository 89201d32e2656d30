* one die of the signal detector, sigdet_die, on the sources of its run
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input

Vsupply vdd 0 {vdd}
Vbias_supply vbias 0 {vdd}
* The bench current falls off within 0.1 V of its supply, which an ideal source does not, so the
* operating point finds no NaN at ibias.
Bbias vbias ibias I = 2e-05 * (1 - exp(-(v(vbias) - v(ibias)) / 0.025))
Xbias ibias vdd 0 nbias pbias vcm cdr_bias

Rsourcep sourcep inp {300*rspread}
Rsourcen sourcen inn {300*rspread}

Xsigdet inp inn nbias vdd 0 sd sigdet_die
Xsd_load sd sd_load vdd 0 logic_input
Cw_inp inp 0 {0.15f*wire_scale}
Cw_inn inn 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}
Cw_nbias nbias 0 {0.15f*wire_scale}
Cw_pbias pbias 0 {0.15f*wire_scale}
Cw_vcm vcm 0 {0.15f*wire_scale}
* sd's route to the logic's synchroniser, and the synchroniser's next stage
Croute_sd sd 0 {1f*wire_scale}
Cnext_sd sd_load 0 1f
* Every node has a shunt, without which runs at ff stopped on ibias, where the bench current
* meets its diode.
.options rshunt=1e9
