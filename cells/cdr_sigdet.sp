* Signal detector: amplified peak rectifier against a replica driven by a DC reference
.subckt cdr_sigdet inp inn nbias vdd vss sd

* reference divider
* About 1 uA. The replica's input is the drop across Rcentre and the taps above vb, a fraction
* of vdd set by resistor ratios. Rcentre equals the taps above vb, so the replica sits at vb as
* the signal amplifier does.
Rbottom vss rn {358.5k*rspread}
* 14.5k: half the 29 mV assert reference
Rcentre rn vb {14.5k*rspread}
Rrelease vb rrel {2.74k*rspread}
* 11.76k: 11.8 mV more while released
Rassert rrel rass {11.76k*rspread}
Rtop rass vdd {312.5k*rspread}
* 10 fF each: hold the taps still when the hysteresis switch moves; without them a run at ff
* stopped on a time step too small as sd rose
Chysteresis rass vss {10f*cspread}
Crelease rrel vss {10f*cspread}

* hysteresis
* 8 fins: shorts Rassert while sd is high; with one fin across 8k the hysteresis was 3 mV at ss,
* and with four 5 mV
Nhysteresis rass sdb rrel vdd pmos_lvt l=21n nfin=8

* input coupling
* 4 fF: three times the amplifier's gate, so 75 % of the swing reaches it, and each input loads
* the CTLE about as a sampler does (input_cap_ff, sigdet bench)
Ccouplep inp gp {4f*cspread}
Ccouplen inn gn {4f*cspread}
* 1 Mohm: 5.3 ns with the gate side, so a held level lets go within the release budget
Rgatep gp vb {1meg*rspread}
Rgaten gn vb {1meg*rspread}

* signal amplifier
* 24 fins: 0.2 uA a fin, weak inversion. Its offset barely moves the threshold (0.13 mV a mV at
* ss), so the fins are set by the load on the CTLE.
Nampp ampn gp ampsp vss nmos_lvt l=21n nfin=24
Nampn ampp gn ampsn vss nmos_lvt l=21n nfin=24
* The tail is a resistor: a mirrored tail's mismatch moves the output common mode, which the
* peak rectifier reads as amplitude. 1.5k of degeneration keeps the pair from compressing at
* the threshold as much as it did without.
Rsourcep ampsp amptail {1.5k*rspread}
Rsourcen ampsn amptail {1.5k*rspread}
Rtail amptail vss {15.67k*rspread}
* 25k: 120 mV of drop, a gain near 3.3, and a pole near 5 GHz with the followers' gates, so
* 1010 at 8 GHz asserts; with 31k and 2k of degeneration 1010 of 173 mV did not at ff
Rloadp vdd ampp {25k*rspread}
Rloadn vdd ampn {25k*rspread}

* replica amplifier
* The signal amplifier's loads and degeneration scaled by 64/24, so its gain and output common
* mode track the signal's over the corners; at a quarter of the current the threshold moved
* from 54 mV at tt to 25 mV at ss. Its offset goes into the threshold at about twice, the
* largest share of the spread (5.4 of 9.3 mV at tt with 64 fins), so it gets 128 fins at half
* the signal pair's density, and weak inversion keeps gm at the current.
Nrepp repn rass repsp vss nmos_lvt l=21n nfin=128
Nrepn repp rn repsn vss nmos_lvt l=21n nfin=128
Rrsourcep repsp reptail {0.56k*rspread}
Rrsourcen repsn reptail {0.56k*rspread}
* 6.74k: the wider pair's gate-source drop is nUt ln 2 lower, and this holds its current
Rrtail reptail vss {6.74k*rspread}
Rrloadp vdd repp {9.3k*rspread}
Rrloadn vdd repn {9.3k*rspread}

* peak rectifiers
* 16 fins: source followers onto a common node hold the larger output; 2.6 uA into 150k
Nrectp vdd ampp vsig vss nmos_lvt l=21n nfin=16
Nrectn vdd ampn vsig vss nmos_lvt l=21n nfin=16
Rholdsig vsig vss {150k*rspread}
Choldsig vsig vss {30f*cspread}
* 44 fins at twice the current: 0.73 of the signal side's density, so vrep sits nUt ln 1.375
* higher. This term grows with temperature and is sized at tt so that the threshold reads the
* same at -40 and 105 C; sized at the three corners, where process and temperature move
* together, it left 5 mV between -40 and 105 C at tt.
Nrrectp vdd repp vrep vss nmos_lvt l=21n nfin=44
Nrrectn vdd repn vrep vss nmos_lvt l=21n nfin=44
Rholdrep vrep vss {75k*rspread}
Choldrep vrep vss {30f*cspread}

* comparator
* 1 fin: 4 uA
Ntail ctail nbias vss vss nmos_lvt l=21n nfin=1
* Each of the four moves the threshold 1.6 to 1.8 mV a mV of its own offset, and with the tail
* they gave 2.7 mV of the spread at tt at 256 fins, so the pair gets 512. The mirror stays at
* 256: at 512 it pulled the threshold 10 mV down at tt at 105 C, most likely by its leakage.
Ncompsig x1 vsig ctail vss nmos_lvt l=21n nfin=512
Ncompref x2 vrep ctail vss nmos_lvt l=21n nfin=512
Nmirrordiode x1 x1 vdd vdd pmos_lvt l=21n nfin=256
Nmirror x2 x1 vdd vdd pmos_lvt l=21n nfin=256

* second stage
* An inverter on x2 trips far from x1, which the first stage's low gain turned into 20 to
* 40 mV of threshold at ss. This stage trips where x2 meets x1 instead.
* 64 fins: an offset here moves the threshold 0.3 to 0.4 mV a mV, so it gets fins too
Nsecondref w x1 vdd vdd pmos_lvt l=21n nfin=64
Nsinkdiode w w vss vss nmos_lvt l=21n nfin=64
Nsecond y x2 vdd vdd pmos_lvt l=21n nfin=64
Nsink y w vss vss nmos_lvt l=21n nfin=64

* output
* 1 fin: y crosses slowly near the threshold, so a small first inverter
Ninvn present y vss vss nmos_lvt l=21n nfin=1
Ninvp present y vdd vdd pmos_lvt l=21n nfin=1
Nbufn sdb present vss vss nmos_lvt l=21n nfin=1
Nbufp sdb present vdd vdd pmos_lvt l=21n nfin=1
* 2 fins: drives the logic's synchroniser
Noutn sd sdb vss vss nmos_lvt l=21n nfin=2
Noutp sd sdb vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_rn rn vss {0.15f*wire_scale}
Cw_vb vb vss {0.15f*wire_scale}
Cw_rrel rrel vss {0.15f*wire_scale}
Cw_rass rass vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_amptail amptail vss {0.15f*wire_scale}
Cw_ampp ampp vss {0.15f*wire_scale}
Cw_ampn ampn vss {0.15f*wire_scale}
Cw_reptail reptail vss {0.15f*wire_scale}
Cw_repp repp vss {0.15f*wire_scale}
Cw_repn repn vss {0.15f*wire_scale}
Cw_vsig vsig vss {0.15f*wire_scale}
Cw_vrep vrep vss {0.15f*wire_scale}
Cw_ctail ctail vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_w w vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_present present vss {0.15f*wire_scale}
Cw_sdb sdb vss {0.15f*wire_scale}
Cw_ampsn ampsn vss {0.15f*wire_scale}
Cw_ampsp ampsp vss {0.15f*wire_scale}
Cw_repsn repsn vss {0.15f*wire_scale}
Cw_repsp repsp vss {0.15f*wire_scale}
.ends
