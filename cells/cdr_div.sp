* Johnson divide-by-four of one ring tap: four 1 GHz phases
.subckt cdr_div in c1g0 c1g1 c1g2 c1g3 vdd vss

* clock; 2 fins: the same tap load as the deserialiser's ph input
Nclockbn cb in vss vss nmos_lvt l=21n nfin=2
Nclockbp cb in vdd vdd pmos_lvt l=21n nfin=2
* 2 fins: eight 1-fin clock gates, edges near 5 ps
Nclockn ck cb vss vss nmos_lvt l=21n nfin=2
Nclockp ck cb vdd vdd pmos_lvt l=21n nfin=2

* first flop, D = not Q2; 1 fin: a 114 ps period at 8.8 GHz leaves ample slack
Nmaster1n m1 cb fb vss nmos_lvt l=21n nfin=1
Nmaster1p m1 ck fb vdd pmos_lvt l=21n nfin=1
Nmasterinv1n mb1 m1 vss vss nmos_lvt l=21n nfin=1
Nmasterinv1p mb1 m1 vdd vdd pmos_lvt l=21n nfin=1
Nmasterkeep1n m1 ck mn1 vss nmos_lvt l=21n nfin=1
Nmasterkeep1nd mn1 mb1 vss vss nmos_lvt l=21n nfin=1
Nmasterkeep1p m1 cb mp1 vdd pmos_lvt l=21n nfin=1
Nmasterkeep1pd mp1 mb1 vdd vdd pmos_lvt l=21n nfin=1
Nslave1n s1 ck mb1 vss nmos_lvt l=21n nfin=1
Nslave1p s1 cb mb1 vdd pmos_lvt l=21n nfin=1
* 2 fins: sb1 also drives c1g2, which then trails the s1 side by one fast stage
Nslaveinv1n sb1 s1 vss vss nmos_lvt l=21n nfin=2
Nslaveinv1p sb1 s1 vdd vdd pmos_lvt l=21n nfin=2
Nslavekeep1n s1 cb sn1 vss nmos_lvt l=21n nfin=1
Nslavekeep1nd sn1 sb1 vss vss nmos_lvt l=21n nfin=1
Nslavekeep1p s1 ck sp1 vdd pmos_lvt l=21n nfin=1
Nslavekeep1pd sp1 sb1 vdd vdd pmos_lvt l=21n nfin=1

* second flop, D = Q1; 1 fin
Nmaster2n m2 cb sb1 vss nmos_lvt l=21n nfin=1
Nmaster2p m2 ck sb1 vdd pmos_lvt l=21n nfin=1
Nmasterinv2n mb2 m2 vss vss nmos_lvt l=21n nfin=1
Nmasterinv2p mb2 m2 vdd vdd pmos_lvt l=21n nfin=1
Nmasterkeep2n m2 ck mn2 vss nmos_lvt l=21n nfin=1
Nmasterkeep2nd mn2 mb2 vss vss nmos_lvt l=21n nfin=1
Nmasterkeep2p m2 cb mp2 vdd pmos_lvt l=21n nfin=1
Nmasterkeep2pd mp2 mb2 vdd vdd pmos_lvt l=21n nfin=1
Nslave2n s2 ck mb2 vss nmos_lvt l=21n nfin=1
Nslave2p s2 cb mb2 vdd pmos_lvt l=21n nfin=1
* 2 fins: sb2 also drives c1g3, which then trails the s2 side by one fast stage
Nslaveinv2n sb2 s2 vss vss nmos_lvt l=21n nfin=2
Nslaveinv2p sb2 s2 vdd vdd pmos_lvt l=21n nfin=2
Nslavekeep2n s2 cb sn2 vss nmos_lvt l=21n nfin=1
Nslavekeep2nd sn2 sb2 vss vss nmos_lvt l=21n nfin=1
Nslavekeep2p s2 ck sp2 vdd pmos_lvt l=21n nfin=1
Nslavekeep2pd sp2 sb2 vdd vdd pmos_lvt l=21n nfin=1

* feedback, 1 fin
* The first master's transmission gate takes not Q2 from this inverter rather than from s2,
* because s2 is held by its keeper alone while the master is open, and charge sharing could flip it.
Nfeedbackn fb sb2 vss vss nmos_lvt l=21n nfin=1
Nfeedbackp fb sb2 vdd vdd pmos_lvt l=21n nfin=1

* outputs; 2 fins: one or two 2-fin inverters in the deserialiser and a wire
Nout0n c1g0 s1 vss vss nmos_lvt l=21n nfin=2
Nout0p c1g0 s1 vdd vdd pmos_lvt l=21n nfin=2
Nout1n c1g1 s2 vss vss nmos_lvt l=21n nfin=2
Nout1p c1g1 s2 vdd vdd pmos_lvt l=21n nfin=2
Nout2n c1g2 sb1 vss vss nmos_lvt l=21n nfin=2
Nout2p c1g2 sb1 vdd vdd pmos_lvt l=21n nfin=2
Nout3n c1g3 sb2 vss vss nmos_lvt l=21n nfin=2
Nout3p c1g3 sb2 vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_cb cb vss {0.15f*wire_scale}
Cw_ck ck vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_mb1 mb1 vss {0.15f*wire_scale}
Cw_mn1 mn1 vss {0.15f*wire_scale}
Cw_mp1 mp1 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_sb1 sb1 vss {0.15f*wire_scale}
Cw_sn1 sn1 vss {0.15f*wire_scale}
Cw_sp1 sp1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_mb2 mb2 vss {0.15f*wire_scale}
Cw_mn2 mn2 vss {0.15f*wire_scale}
Cw_mp2 mp2 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_sb2 sb2 vss {0.15f*wire_scale}
Cw_sn2 sn2 vss {0.15f*wire_scale}
Cw_sp2 sp2 vss {0.15f*wire_scale}
.ends
