* Source-degenerated CTLE with a replica-biased tail and an input high-pass that takes out DC shifts
.subckt cdr_ctle inp inn outp outn nbias vdd vss
* nbias is left unconnected because the tail takes its current from the replica below.

* input high-pass
* Each input capacitor integrates its bias resistor's current until the gate is back at its bias, so
* a DC shift at the pads leaves the pair in about 41 ns at tt with no residue. We cancel ahead of the
* pair because a 200 mV shift that reaches it turns one side nearly off (ctle-offset-output-side).
* 0.5 pF: about 70 times the pair's input capacitance, so the gates see 98.6 % of the pads
Cinp inp gatep {0.5p*cspread}
Cinn inn gaten {0.5p*cspread}
* 80 kohm: 200 mV back within 10 % in 137 ns at ss, and PRBS7 moves the correction by 7.8 mV at ff
Rgatep gatep gatebias {80k*rspread}
Rgaten gaten gatebias {80k*rspread}

* gate bias
* 0.65 vdd, the termination's common mode; 14k over 26k draws 17 uA, 9 kohm under the 80 kohm legs
Rgatetop vdd gatebias {14k*rspread}
Rgatebottom gatebias vss {26k*rspread}

* loads
* 300 ohm: 5 ps with eight samplers at ss (CTLE design bench), 0.175 V drop at tt
Rloadp vdd outp {300*rspread}
Rloadn vdd outn {300*rspread}

* input pair
* 150 fins: 3.9 uA a fin, gm/ID near 15 (gmid_tt), sources near 0.13 V for the tails
Ninp outn gatep sourcep vss nmos_lvt l=21n nfin=150
Ninn outp gaten sourcen vss nmos_lvt l=21n nfin=150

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
Cw_gatep gatep vss {0.15f*wire_scale}
Cw_gaten gaten vss {0.15f*wire_scale}
Cw_gatebias gatebias vss {0.15f*wire_scale}
Cw_sourcep sourcep vss {0.15f*wire_scale}
Cw_sourcen sourcen vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_tailbias tailbias vss {0.15f*wire_scale}
.ends
