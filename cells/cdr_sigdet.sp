* Signal detector: AC-coupled full-wave rectifier against a reference current
.subckt cdr_sigdet inp inn nbias vdd vss sd

* bias
* 1 fin: one bias fin, 4 uA
Nsink pbias nbias vss vss nmos_lvt l=21n nfin=1
* 2 fins: 2 uA a fin
Npdiode pbias pbias vdd vdd pmos_lvt l=21n nfin=2
* 1 fin: half the sink, 2.3 uA into the gate diode
Ncopy gate pbias vdd vdd pmos_lvt l=21n nfin=1
* 8 fins: 0.29 uA a fin, deep enough in weak inversion (gm/ID near 33) for a steep rectifier
Ngate gate gate vss vss nmos_lvt l=21n nfin=8

* input coupling
* 5 fF: 19 times the gate side, so the rectifier sees 95 % of the swing and each input
* loads the CTLE with a quarter of a sampler in precharge (input_cap_ff, sigdet bench)
Ccouplep inp gatep {5f*cspread}
Ccouplen inn gaten {5f*cspread}
* 1 Mohm: 5.1 ns with the gate side, a corner at 31 MHz, a quarter of PRBS7's lowest line,
* and sd releases 14.7 ns after a held level at ss (release_held_ns)
Rgatep gatep gate {1meg*rspread}
Rgaten gaten gate {1meg*rspread}

* rectifier
* 4 fins each: the gate diode's density, 1.3 uA each at rest
Nrectp rect gatep vss vss nmos_lvt l=21n nfin=4
Nrectn rect gaten vss vss nmos_lvt l=21n nfin=4
* 4 fins: 0.66 uA a fin at rest
Nrect rect rect vdd vdd pmos_lvt l=21n nfin=4
* 4 fins: copies the rectifier one to one
Nmirror compare rect vdd vdd pmos_lvt l=21n nfin=4

* reference
* The pair's drains sit 0.2 V above the gate diode's, so it draws 14 % more than its fins
* say, and the reference takes that into its fin count (sigdet-release-ratio).
* 10 fins: 1.25 times the pair, the release point, 37.5 mV at tt
Nreference compare gate vss vss nmos_lvt l=21n nfin=10
* 2 fins: low drop in series with Nextra
Nswitch compare sdb extra vss nmos_lvt l=21n nfin=2
* 2 fins: a fifth more reference while released, the assert point, 59.5 mV at tt
Nextra extra gate vss vss nmos_lvt l=21n nfin=2

* output
* 10 fF: the rectifier's current dips at data transitions, and without it sd fell to 29 mV above
* half the supply at ff; with it, 70 mV (sigdet-output-dips)
Cfilter compare vss {10f*cspread}
* 1 fin: compare crosses slowly near the threshold, so a small first inverter
Ninvn sdb compare vss vss nmos_lvt l=21n nfin=1
Ninvp sdb compare vdd vdd pmos_lvt l=21n nfin=1
* 2 fins: drives the logic's synchroniser
Noutn sd sdb vss vss nmos_lvt l=21n nfin=2
Noutp sd sdb vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_gatep gatep vss {0.15f*wire_scale}
Cw_gaten gaten vss {0.15f*wire_scale}
Cw_rect rect vss {0.15f*wire_scale}
Cw_compare compare vss {0.15f*wire_scale}
Cw_extra extra vss {0.15f*wire_scale}
Cw_sdb sdb vss {0.15f*wire_scale}
.ends
