* Source-degenerated CTLE with a replica-biased tail
.subckt cdr_ctle inp inn outp outn nbias vdd vss
* nbias is left unconnected because the tail takes its current from the replica below.

* loads
* 300 ohm: 5 ps with eight samplers at ss (CTLE design bench), 0.175 V drop at tt
Rloadp vdd outp {300*rspread}
Rloadn vdd outn {300*rspread}

* input pair
* 150 fins: 3.9 uA a fin, gm/ID near 15 (gmid_tt), sources near 0.13 V for the tails
Ninp outn inp sourcep vss nmos_lvt l=21n nfin=150
Ninn outp inn sourcen vss nmos_lvt l=21n nfin=150

* degeneration
* zero near 3 GHz, 5 dB more gain at 8 GHz than at DC (CTLE design bench)
Rdegen sourcep sourcen {360*rspread}
Cdegen sourcep sourcen {150f*cspread}

* tails
* 133 fins: 4.3 uA a fin, so they stay near saturation with 0.13 V across them
Ntailp sourcep tailbias vss vss nmos_lvt l=21n nfin=133
Ntailn sourcen tailbias vss vss nmos_lvt l=21n nfin=133

* The replica current is (vdd - VSG) / Rreplica, so the load drop follows rspread. The mirrors make
* the drop 1.64 times the replica's 0.106 V, so it would grow faster than vdd, but the one-fin diode's
* VSG rises 30 mV from ss to ff and takes the excess back (replica density sweep).
Nreplica replica replica vdd vdd pmos_lvt l=21n nfin=1
* 4 kohm: 26 uA at tt, a 0.106 V replica drop
Rreplica replica vss {4k*rspread}
* 2 fins: twice the replica current into the master
Ncopy tailbias replica vdd vdd pmos_lvt l=21n nfin=2
* 9 fins: the tails copy it 133 to 9
Nmaster tailbias tailbias vss vss nmos_lvt l=21n nfin=9

* wire loads
Cw_sourcep sourcep vss {0.15f*wire_scale}
Cw_sourcen sourcen vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_tailbias tailbias vss {0.15f*wire_scale}
.ends
