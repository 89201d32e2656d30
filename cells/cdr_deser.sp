* 4:16 deserialiser: re-latch, four 1 GHz capture groups and output register
.subckt cdr_deser d0 d1 d2 d3 ph c1g0 c1g1 c1g2 c1g3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk1g vdd vss

* data inputs; 2 fins: a light load on the samplers, which also drive the PD
Ninput0n d0b d0 vss vss nmos_lvt l=21n nfin=2
Ninput0p d0b d0 vdd vdd pmos_lvt l=21n nfin=2
Ninput1n d1b d1 vss vss nmos_lvt l=21n nfin=2
Ninput1p d1b d1 vdd vdd pmos_lvt l=21n nfin=2
Ninput2n a2 d2 vss vss nmos_lvt l=21n nfin=2
Ninput2p a2 d2 vdd vdd pmos_lvt l=21n nfin=2
Ninput3n a3 d3 vss vss nmos_lvt l=21n nfin=2
Ninput3p a3 d3 vdd vdd pmos_lvt l=21n nfin=2

* re-latch clock; 2 fins: the same tap load as the divider's input
Nrelatchclockbn ph_cb ph vss vss nmos_lvt l=21n nfin=2
Nrelatchclockbp ph_cb ph vdd vdd pmos_lvt l=21n nfin=2
Nrelatchclockn ph_ck ph_cb vss vss nmos_lvt l=21n nfin=2
Nrelatchclockp ph_ck ph_cb vdd vdd pmos_lvt l=21n nfin=2

* re-latch of d0 and d1; 1 fin, 2 on the slave inverter that drives four capture flops
* Every flop is a static master-slave flop, so it keeps its state through a slow or stopped
* clock during band search and with the leakage at 105 C. a0..a3 carry the bits inverted,
* and every q output inverter restores them.
Nr0mastern r0_m ph_cb d0b vss nmos_lvt l=21n nfin=1
Nr0masterp r0_m ph_ck d0b vdd pmos_lvt l=21n nfin=1
Nr0masterinvn r0_mb r0_m vss vss nmos_lvt l=21n nfin=1
Nr0masterinvp r0_mb r0_m vdd vdd pmos_lvt l=21n nfin=1
Nr0masterkeepn r0_m ph_ck r0_mn vss nmos_lvt l=21n nfin=1
Nr0masterkeepnd r0_mn r0_mb vss vss nmos_lvt l=21n nfin=1
Nr0masterkeepp r0_m ph_cb r0_mp vdd pmos_lvt l=21n nfin=1
Nr0masterkeeppd r0_mp r0_mb vdd vdd pmos_lvt l=21n nfin=1
Nr0slaven r0_s ph_ck r0_mb vss nmos_lvt l=21n nfin=1
Nr0slavep r0_s ph_cb r0_mb vdd pmos_lvt l=21n nfin=1
Nr0slaveinvn a0 r0_s vss vss nmos_lvt l=21n nfin=2
Nr0slaveinvp a0 r0_s vdd vdd pmos_lvt l=21n nfin=2
Nr0slavekeepn r0_s ph_cb r0_sn vss nmos_lvt l=21n nfin=1
Nr0slavekeepnd r0_sn a0 vss vss nmos_lvt l=21n nfin=1
Nr0slavekeepp r0_s ph_ck r0_sp vdd pmos_lvt l=21n nfin=1
Nr0slavekeeppd r0_sp a0 vdd vdd pmos_lvt l=21n nfin=1
Nr1mastern r1_m ph_cb d1b vss nmos_lvt l=21n nfin=1
Nr1masterp r1_m ph_ck d1b vdd pmos_lvt l=21n nfin=1
Nr1masterinvn r1_mb r1_m vss vss nmos_lvt l=21n nfin=1
Nr1masterinvp r1_mb r1_m vdd vdd pmos_lvt l=21n nfin=1
Nr1masterkeepn r1_m ph_ck r1_mn vss nmos_lvt l=21n nfin=1
Nr1masterkeepnd r1_mn r1_mb vss vss nmos_lvt l=21n nfin=1
Nr1masterkeepp r1_m ph_cb r1_mp vdd pmos_lvt l=21n nfin=1
Nr1masterkeeppd r1_mp r1_mb vdd vdd pmos_lvt l=21n nfin=1
Nr1slaven r1_s ph_ck r1_mb vss nmos_lvt l=21n nfin=1
Nr1slavep r1_s ph_cb r1_mb vdd pmos_lvt l=21n nfin=1
Nr1slaveinvn a1 r1_s vss vss nmos_lvt l=21n nfin=2
Nr1slaveinvp a1 r1_s vdd vdd pmos_lvt l=21n nfin=2
Nr1slavekeepn r1_s ph_cb r1_sn vss nmos_lvt l=21n nfin=1
Nr1slavekeepnd r1_sn a1 vss vss nmos_lvt l=21n nfin=1
Nr1slavekeepp r1_s ph_ck r1_sp vdd pmos_lvt l=21n nfin=1
Nr1slavekeeppd r1_sp a1 vdd vdd pmos_lvt l=21n nfin=1

* capture clocks; 2 fins, then 3 for sixteen 1-fin clock gates
Ngroup0clockbn g0_cb c1g0 vss vss nmos_lvt l=21n nfin=2
Ngroup0clockbp g0_cb c1g0 vdd vdd pmos_lvt l=21n nfin=2
Ngroup0clockn g0_ck g0_cb vss vss nmos_lvt l=21n nfin=3
Ngroup0clockp g0_ck g0_cb vdd vdd pmos_lvt l=21n nfin=3
Ngroup1clockbn g1_cb c1g1 vss vss nmos_lvt l=21n nfin=2
Ngroup1clockbp g1_cb c1g1 vdd vdd pmos_lvt l=21n nfin=2
Ngroup1clockn g1_ck g1_cb vss vss nmos_lvt l=21n nfin=3
Ngroup1clockp g1_ck g1_cb vdd vdd pmos_lvt l=21n nfin=3
Ngroup2clockbn g2_cb c1g2 vss vss nmos_lvt l=21n nfin=2
Ngroup2clockbp g2_cb c1g2 vdd vdd pmos_lvt l=21n nfin=2
Ngroup2clockn g2_ck g2_cb vss vss nmos_lvt l=21n nfin=3
Ngroup2clockp g2_ck g2_cb vdd vdd pmos_lvt l=21n nfin=3
Ngroup3clockbn g3_cb c1g3 vss vss nmos_lvt l=21n nfin=2
Ngroup3clockbp g3_cb c1g3 vdd vdd pmos_lvt l=21n nfin=2
Ngroup3clockn g3_ck g3_cb vss vss nmos_lvt l=21n nfin=3
Ngroup3clockp g3_ck g3_cb vdd vdd pmos_lvt l=21n nfin=3

* capture group 0; 1 fin: a whole 1 GHz cycle to the output register
* Group j takes a0..a3 of ring cycle 4m + j into c(4j)..c(4j+3).
Nc0mastern c0_m g0_cb a0 vss nmos_lvt l=21n nfin=1
Nc0masterp c0_m g0_ck a0 vdd pmos_lvt l=21n nfin=1
Nc0masterinvn c0_mb c0_m vss vss nmos_lvt l=21n nfin=1
Nc0masterinvp c0_mb c0_m vdd vdd pmos_lvt l=21n nfin=1
Nc0masterkeepn c0_m g0_ck c0_mn vss nmos_lvt l=21n nfin=1
Nc0masterkeepnd c0_mn c0_mb vss vss nmos_lvt l=21n nfin=1
Nc0masterkeepp c0_m g0_cb c0_mp vdd pmos_lvt l=21n nfin=1
Nc0masterkeeppd c0_mp c0_mb vdd vdd pmos_lvt l=21n nfin=1
Nc0slaven c0_s g0_ck c0_mb vss nmos_lvt l=21n nfin=1
Nc0slavep c0_s g0_cb c0_mb vdd pmos_lvt l=21n nfin=1
Nc0slaveinvn c0_sb c0_s vss vss nmos_lvt l=21n nfin=1
Nc0slaveinvp c0_sb c0_s vdd vdd pmos_lvt l=21n nfin=1
Nc0slavekeepn c0_s g0_cb c0_sn vss nmos_lvt l=21n nfin=1
Nc0slavekeepnd c0_sn c0_sb vss vss nmos_lvt l=21n nfin=1
Nc0slavekeepp c0_s g0_ck c0_sp vdd pmos_lvt l=21n nfin=1
Nc0slavekeeppd c0_sp c0_sb vdd vdd pmos_lvt l=21n nfin=1
Nc1mastern c1_m g0_cb a1 vss nmos_lvt l=21n nfin=1
Nc1masterp c1_m g0_ck a1 vdd pmos_lvt l=21n nfin=1
Nc1masterinvn c1_mb c1_m vss vss nmos_lvt l=21n nfin=1
Nc1masterinvp c1_mb c1_m vdd vdd pmos_lvt l=21n nfin=1
Nc1masterkeepn c1_m g0_ck c1_mn vss nmos_lvt l=21n nfin=1
Nc1masterkeepnd c1_mn c1_mb vss vss nmos_lvt l=21n nfin=1
Nc1masterkeepp c1_m g0_cb c1_mp vdd pmos_lvt l=21n nfin=1
Nc1masterkeeppd c1_mp c1_mb vdd vdd pmos_lvt l=21n nfin=1
Nc1slaven c1_s g0_ck c1_mb vss nmos_lvt l=21n nfin=1
Nc1slavep c1_s g0_cb c1_mb vdd pmos_lvt l=21n nfin=1
Nc1slaveinvn c1_sb c1_s vss vss nmos_lvt l=21n nfin=1
Nc1slaveinvp c1_sb c1_s vdd vdd pmos_lvt l=21n nfin=1
Nc1slavekeepn c1_s g0_cb c1_sn vss nmos_lvt l=21n nfin=1
Nc1slavekeepnd c1_sn c1_sb vss vss nmos_lvt l=21n nfin=1
Nc1slavekeepp c1_s g0_ck c1_sp vdd pmos_lvt l=21n nfin=1
Nc1slavekeeppd c1_sp c1_sb vdd vdd pmos_lvt l=21n nfin=1
Nc2mastern c2_m g0_cb a2 vss nmos_lvt l=21n nfin=1
Nc2masterp c2_m g0_ck a2 vdd pmos_lvt l=21n nfin=1
Nc2masterinvn c2_mb c2_m vss vss nmos_lvt l=21n nfin=1
Nc2masterinvp c2_mb c2_m vdd vdd pmos_lvt l=21n nfin=1
Nc2masterkeepn c2_m g0_ck c2_mn vss nmos_lvt l=21n nfin=1
Nc2masterkeepnd c2_mn c2_mb vss vss nmos_lvt l=21n nfin=1
Nc2masterkeepp c2_m g0_cb c2_mp vdd pmos_lvt l=21n nfin=1
Nc2masterkeeppd c2_mp c2_mb vdd vdd pmos_lvt l=21n nfin=1
Nc2slaven c2_s g0_ck c2_mb vss nmos_lvt l=21n nfin=1
Nc2slavep c2_s g0_cb c2_mb vdd pmos_lvt l=21n nfin=1
Nc2slaveinvn c2_sb c2_s vss vss nmos_lvt l=21n nfin=1
Nc2slaveinvp c2_sb c2_s vdd vdd pmos_lvt l=21n nfin=1
Nc2slavekeepn c2_s g0_cb c2_sn vss nmos_lvt l=21n nfin=1
Nc2slavekeepnd c2_sn c2_sb vss vss nmos_lvt l=21n nfin=1
Nc2slavekeepp c2_s g0_ck c2_sp vdd pmos_lvt l=21n nfin=1
Nc2slavekeeppd c2_sp c2_sb vdd vdd pmos_lvt l=21n nfin=1
Nc3mastern c3_m g0_cb a3 vss nmos_lvt l=21n nfin=1
Nc3masterp c3_m g0_ck a3 vdd pmos_lvt l=21n nfin=1
Nc3masterinvn c3_mb c3_m vss vss nmos_lvt l=21n nfin=1
Nc3masterinvp c3_mb c3_m vdd vdd pmos_lvt l=21n nfin=1
Nc3masterkeepn c3_m g0_ck c3_mn vss nmos_lvt l=21n nfin=1
Nc3masterkeepnd c3_mn c3_mb vss vss nmos_lvt l=21n nfin=1
Nc3masterkeepp c3_m g0_cb c3_mp vdd pmos_lvt l=21n nfin=1
Nc3masterkeeppd c3_mp c3_mb vdd vdd pmos_lvt l=21n nfin=1
Nc3slaven c3_s g0_ck c3_mb vss nmos_lvt l=21n nfin=1
Nc3slavep c3_s g0_cb c3_mb vdd pmos_lvt l=21n nfin=1
Nc3slaveinvn c3_sb c3_s vss vss nmos_lvt l=21n nfin=1
Nc3slaveinvp c3_sb c3_s vdd vdd pmos_lvt l=21n nfin=1
Nc3slavekeepn c3_s g0_cb c3_sn vss nmos_lvt l=21n nfin=1
Nc3slavekeepnd c3_sn c3_sb vss vss nmos_lvt l=21n nfin=1
Nc3slavekeepp c3_s g0_ck c3_sp vdd pmos_lvt l=21n nfin=1
Nc3slavekeeppd c3_sp c3_sb vdd vdd pmos_lvt l=21n nfin=1

* capture group 1; 1 fin: a whole 1 GHz cycle to the output register
Nc4mastern c4_m g1_cb a0 vss nmos_lvt l=21n nfin=1
Nc4masterp c4_m g1_ck a0 vdd pmos_lvt l=21n nfin=1
Nc4masterinvn c4_mb c4_m vss vss nmos_lvt l=21n nfin=1
Nc4masterinvp c4_mb c4_m vdd vdd pmos_lvt l=21n nfin=1
Nc4masterkeepn c4_m g1_ck c4_mn vss nmos_lvt l=21n nfin=1
Nc4masterkeepnd c4_mn c4_mb vss vss nmos_lvt l=21n nfin=1
Nc4masterkeepp c4_m g1_cb c4_mp vdd pmos_lvt l=21n nfin=1
Nc4masterkeeppd c4_mp c4_mb vdd vdd pmos_lvt l=21n nfin=1
Nc4slaven c4_s g1_ck c4_mb vss nmos_lvt l=21n nfin=1
Nc4slavep c4_s g1_cb c4_mb vdd pmos_lvt l=21n nfin=1
Nc4slaveinvn c4_sb c4_s vss vss nmos_lvt l=21n nfin=1
Nc4slaveinvp c4_sb c4_s vdd vdd pmos_lvt l=21n nfin=1
Nc4slavekeepn c4_s g1_cb c4_sn vss nmos_lvt l=21n nfin=1
Nc4slavekeepnd c4_sn c4_sb vss vss nmos_lvt l=21n nfin=1
Nc4slavekeepp c4_s g1_ck c4_sp vdd pmos_lvt l=21n nfin=1
Nc4slavekeeppd c4_sp c4_sb vdd vdd pmos_lvt l=21n nfin=1
Nc5mastern c5_m g1_cb a1 vss nmos_lvt l=21n nfin=1
Nc5masterp c5_m g1_ck a1 vdd pmos_lvt l=21n nfin=1
Nc5masterinvn c5_mb c5_m vss vss nmos_lvt l=21n nfin=1
Nc5masterinvp c5_mb c5_m vdd vdd pmos_lvt l=21n nfin=1
Nc5masterkeepn c5_m g1_ck c5_mn vss nmos_lvt l=21n nfin=1
Nc5masterkeepnd c5_mn c5_mb vss vss nmos_lvt l=21n nfin=1
Nc5masterkeepp c5_m g1_cb c5_mp vdd pmos_lvt l=21n nfin=1
Nc5masterkeeppd c5_mp c5_mb vdd vdd pmos_lvt l=21n nfin=1
Nc5slaven c5_s g1_ck c5_mb vss nmos_lvt l=21n nfin=1
Nc5slavep c5_s g1_cb c5_mb vdd pmos_lvt l=21n nfin=1
Nc5slaveinvn c5_sb c5_s vss vss nmos_lvt l=21n nfin=1
Nc5slaveinvp c5_sb c5_s vdd vdd pmos_lvt l=21n nfin=1
Nc5slavekeepn c5_s g1_cb c5_sn vss nmos_lvt l=21n nfin=1
Nc5slavekeepnd c5_sn c5_sb vss vss nmos_lvt l=21n nfin=1
Nc5slavekeepp c5_s g1_ck c5_sp vdd pmos_lvt l=21n nfin=1
Nc5slavekeeppd c5_sp c5_sb vdd vdd pmos_lvt l=21n nfin=1
Nc6mastern c6_m g1_cb a2 vss nmos_lvt l=21n nfin=1
Nc6masterp c6_m g1_ck a2 vdd pmos_lvt l=21n nfin=1
Nc6masterinvn c6_mb c6_m vss vss nmos_lvt l=21n nfin=1
Nc6masterinvp c6_mb c6_m vdd vdd pmos_lvt l=21n nfin=1
Nc6masterkeepn c6_m g1_ck c6_mn vss nmos_lvt l=21n nfin=1
Nc6masterkeepnd c6_mn c6_mb vss vss nmos_lvt l=21n nfin=1
Nc6masterkeepp c6_m g1_cb c6_mp vdd pmos_lvt l=21n nfin=1
Nc6masterkeeppd c6_mp c6_mb vdd vdd pmos_lvt l=21n nfin=1
Nc6slaven c6_s g1_ck c6_mb vss nmos_lvt l=21n nfin=1
Nc6slavep c6_s g1_cb c6_mb vdd pmos_lvt l=21n nfin=1
Nc6slaveinvn c6_sb c6_s vss vss nmos_lvt l=21n nfin=1
Nc6slaveinvp c6_sb c6_s vdd vdd pmos_lvt l=21n nfin=1
Nc6slavekeepn c6_s g1_cb c6_sn vss nmos_lvt l=21n nfin=1
Nc6slavekeepnd c6_sn c6_sb vss vss nmos_lvt l=21n nfin=1
Nc6slavekeepp c6_s g1_ck c6_sp vdd pmos_lvt l=21n nfin=1
Nc6slavekeeppd c6_sp c6_sb vdd vdd pmos_lvt l=21n nfin=1
Nc7mastern c7_m g1_cb a3 vss nmos_lvt l=21n nfin=1
Nc7masterp c7_m g1_ck a3 vdd pmos_lvt l=21n nfin=1
Nc7masterinvn c7_mb c7_m vss vss nmos_lvt l=21n nfin=1
Nc7masterinvp c7_mb c7_m vdd vdd pmos_lvt l=21n nfin=1
Nc7masterkeepn c7_m g1_ck c7_mn vss nmos_lvt l=21n nfin=1
Nc7masterkeepnd c7_mn c7_mb vss vss nmos_lvt l=21n nfin=1
Nc7masterkeepp c7_m g1_cb c7_mp vdd pmos_lvt l=21n nfin=1
Nc7masterkeeppd c7_mp c7_mb vdd vdd pmos_lvt l=21n nfin=1
Nc7slaven c7_s g1_ck c7_mb vss nmos_lvt l=21n nfin=1
Nc7slavep c7_s g1_cb c7_mb vdd pmos_lvt l=21n nfin=1
Nc7slaveinvn c7_sb c7_s vss vss nmos_lvt l=21n nfin=1
Nc7slaveinvp c7_sb c7_s vdd vdd pmos_lvt l=21n nfin=1
Nc7slavekeepn c7_s g1_cb c7_sn vss nmos_lvt l=21n nfin=1
Nc7slavekeepnd c7_sn c7_sb vss vss nmos_lvt l=21n nfin=1
Nc7slavekeepp c7_s g1_ck c7_sp vdd pmos_lvt l=21n nfin=1
Nc7slavekeeppd c7_sp c7_sb vdd vdd pmos_lvt l=21n nfin=1

* capture group 2; 1 fin: a whole 1 GHz cycle to the output register
Nc8mastern c8_m g2_cb a0 vss nmos_lvt l=21n nfin=1
Nc8masterp c8_m g2_ck a0 vdd pmos_lvt l=21n nfin=1
Nc8masterinvn c8_mb c8_m vss vss nmos_lvt l=21n nfin=1
Nc8masterinvp c8_mb c8_m vdd vdd pmos_lvt l=21n nfin=1
Nc8masterkeepn c8_m g2_ck c8_mn vss nmos_lvt l=21n nfin=1
Nc8masterkeepnd c8_mn c8_mb vss vss nmos_lvt l=21n nfin=1
Nc8masterkeepp c8_m g2_cb c8_mp vdd pmos_lvt l=21n nfin=1
Nc8masterkeeppd c8_mp c8_mb vdd vdd pmos_lvt l=21n nfin=1
Nc8slaven c8_s g2_ck c8_mb vss nmos_lvt l=21n nfin=1
Nc8slavep c8_s g2_cb c8_mb vdd pmos_lvt l=21n nfin=1
Nc8slaveinvn c8_sb c8_s vss vss nmos_lvt l=21n nfin=1
Nc8slaveinvp c8_sb c8_s vdd vdd pmos_lvt l=21n nfin=1
Nc8slavekeepn c8_s g2_cb c8_sn vss nmos_lvt l=21n nfin=1
Nc8slavekeepnd c8_sn c8_sb vss vss nmos_lvt l=21n nfin=1
Nc8slavekeepp c8_s g2_ck c8_sp vdd pmos_lvt l=21n nfin=1
Nc8slavekeeppd c8_sp c8_sb vdd vdd pmos_lvt l=21n nfin=1
Nc9mastern c9_m g2_cb a1 vss nmos_lvt l=21n nfin=1
Nc9masterp c9_m g2_ck a1 vdd pmos_lvt l=21n nfin=1
Nc9masterinvn c9_mb c9_m vss vss nmos_lvt l=21n nfin=1
Nc9masterinvp c9_mb c9_m vdd vdd pmos_lvt l=21n nfin=1
Nc9masterkeepn c9_m g2_ck c9_mn vss nmos_lvt l=21n nfin=1
Nc9masterkeepnd c9_mn c9_mb vss vss nmos_lvt l=21n nfin=1
Nc9masterkeepp c9_m g2_cb c9_mp vdd pmos_lvt l=21n nfin=1
Nc9masterkeeppd c9_mp c9_mb vdd vdd pmos_lvt l=21n nfin=1
Nc9slaven c9_s g2_ck c9_mb vss nmos_lvt l=21n nfin=1
Nc9slavep c9_s g2_cb c9_mb vdd pmos_lvt l=21n nfin=1
Nc9slaveinvn c9_sb c9_s vss vss nmos_lvt l=21n nfin=1
Nc9slaveinvp c9_sb c9_s vdd vdd pmos_lvt l=21n nfin=1
Nc9slavekeepn c9_s g2_cb c9_sn vss nmos_lvt l=21n nfin=1
Nc9slavekeepnd c9_sn c9_sb vss vss nmos_lvt l=21n nfin=1
Nc9slavekeepp c9_s g2_ck c9_sp vdd pmos_lvt l=21n nfin=1
Nc9slavekeeppd c9_sp c9_sb vdd vdd pmos_lvt l=21n nfin=1
Nc10mastern c10_m g2_cb a2 vss nmos_lvt l=21n nfin=1
Nc10masterp c10_m g2_ck a2 vdd pmos_lvt l=21n nfin=1
Nc10masterinvn c10_mb c10_m vss vss nmos_lvt l=21n nfin=1
Nc10masterinvp c10_mb c10_m vdd vdd pmos_lvt l=21n nfin=1
Nc10masterkeepn c10_m g2_ck c10_mn vss nmos_lvt l=21n nfin=1
Nc10masterkeepnd c10_mn c10_mb vss vss nmos_lvt l=21n nfin=1
Nc10masterkeepp c10_m g2_cb c10_mp vdd pmos_lvt l=21n nfin=1
Nc10masterkeeppd c10_mp c10_mb vdd vdd pmos_lvt l=21n nfin=1
Nc10slaven c10_s g2_ck c10_mb vss nmos_lvt l=21n nfin=1
Nc10slavep c10_s g2_cb c10_mb vdd pmos_lvt l=21n nfin=1
Nc10slaveinvn c10_sb c10_s vss vss nmos_lvt l=21n nfin=1
Nc10slaveinvp c10_sb c10_s vdd vdd pmos_lvt l=21n nfin=1
Nc10slavekeepn c10_s g2_cb c10_sn vss nmos_lvt l=21n nfin=1
Nc10slavekeepnd c10_sn c10_sb vss vss nmos_lvt l=21n nfin=1
Nc10slavekeepp c10_s g2_ck c10_sp vdd pmos_lvt l=21n nfin=1
Nc10slavekeeppd c10_sp c10_sb vdd vdd pmos_lvt l=21n nfin=1
Nc11mastern c11_m g2_cb a3 vss nmos_lvt l=21n nfin=1
Nc11masterp c11_m g2_ck a3 vdd pmos_lvt l=21n nfin=1
Nc11masterinvn c11_mb c11_m vss vss nmos_lvt l=21n nfin=1
Nc11masterinvp c11_mb c11_m vdd vdd pmos_lvt l=21n nfin=1
Nc11masterkeepn c11_m g2_ck c11_mn vss nmos_lvt l=21n nfin=1
Nc11masterkeepnd c11_mn c11_mb vss vss nmos_lvt l=21n nfin=1
Nc11masterkeepp c11_m g2_cb c11_mp vdd pmos_lvt l=21n nfin=1
Nc11masterkeeppd c11_mp c11_mb vdd vdd pmos_lvt l=21n nfin=1
Nc11slaven c11_s g2_ck c11_mb vss nmos_lvt l=21n nfin=1
Nc11slavep c11_s g2_cb c11_mb vdd pmos_lvt l=21n nfin=1
Nc11slaveinvn c11_sb c11_s vss vss nmos_lvt l=21n nfin=1
Nc11slaveinvp c11_sb c11_s vdd vdd pmos_lvt l=21n nfin=1
Nc11slavekeepn c11_s g2_cb c11_sn vss nmos_lvt l=21n nfin=1
Nc11slavekeepnd c11_sn c11_sb vss vss nmos_lvt l=21n nfin=1
Nc11slavekeepp c11_s g2_ck c11_sp vdd pmos_lvt l=21n nfin=1
Nc11slavekeeppd c11_sp c11_sb vdd vdd pmos_lvt l=21n nfin=1

* capture group 3; 2-fin outputs for a logic input
* Group 3 drives q12..q15 itself. c1g3 rises as clk1g falls, so these bits change with the
* output register, and a register behind group 3 would race its capture.
Nc12mastern c12_m g3_cb a0 vss nmos_lvt l=21n nfin=1
Nc12masterp c12_m g3_ck a0 vdd pmos_lvt l=21n nfin=1
Nc12masterinvn c12_mb c12_m vss vss nmos_lvt l=21n nfin=1
Nc12masterinvp c12_mb c12_m vdd vdd pmos_lvt l=21n nfin=1
Nc12masterkeepn c12_m g3_ck c12_mn vss nmos_lvt l=21n nfin=1
Nc12masterkeepnd c12_mn c12_mb vss vss nmos_lvt l=21n nfin=1
Nc12masterkeepp c12_m g3_cb c12_mp vdd pmos_lvt l=21n nfin=1
Nc12masterkeeppd c12_mp c12_mb vdd vdd pmos_lvt l=21n nfin=1
Nc12slaven c12_s g3_ck c12_mb vss nmos_lvt l=21n nfin=1
Nc12slavep c12_s g3_cb c12_mb vdd pmos_lvt l=21n nfin=1
Nc12slaveinvn c12_sb c12_s vss vss nmos_lvt l=21n nfin=1
Nc12slaveinvp c12_sb c12_s vdd vdd pmos_lvt l=21n nfin=1
Nc12slavekeepn c12_s g3_cb c12_sn vss nmos_lvt l=21n nfin=1
Nc12slavekeepnd c12_sn c12_sb vss vss nmos_lvt l=21n nfin=1
Nc12slavekeepp c12_s g3_ck c12_sp vdd pmos_lvt l=21n nfin=1
Nc12slavekeeppd c12_sp c12_sb vdd vdd pmos_lvt l=21n nfin=1
Nq12outn q12 c12_sb vss vss nmos_lvt l=21n nfin=2
Nq12outp q12 c12_sb vdd vdd pmos_lvt l=21n nfin=2
Nc13mastern c13_m g3_cb a1 vss nmos_lvt l=21n nfin=1
Nc13masterp c13_m g3_ck a1 vdd pmos_lvt l=21n nfin=1
Nc13masterinvn c13_mb c13_m vss vss nmos_lvt l=21n nfin=1
Nc13masterinvp c13_mb c13_m vdd vdd pmos_lvt l=21n nfin=1
Nc13masterkeepn c13_m g3_ck c13_mn vss nmos_lvt l=21n nfin=1
Nc13masterkeepnd c13_mn c13_mb vss vss nmos_lvt l=21n nfin=1
Nc13masterkeepp c13_m g3_cb c13_mp vdd pmos_lvt l=21n nfin=1
Nc13masterkeeppd c13_mp c13_mb vdd vdd pmos_lvt l=21n nfin=1
Nc13slaven c13_s g3_ck c13_mb vss nmos_lvt l=21n nfin=1
Nc13slavep c13_s g3_cb c13_mb vdd pmos_lvt l=21n nfin=1
Nc13slaveinvn c13_sb c13_s vss vss nmos_lvt l=21n nfin=1
Nc13slaveinvp c13_sb c13_s vdd vdd pmos_lvt l=21n nfin=1
Nc13slavekeepn c13_s g3_cb c13_sn vss nmos_lvt l=21n nfin=1
Nc13slavekeepnd c13_sn c13_sb vss vss nmos_lvt l=21n nfin=1
Nc13slavekeepp c13_s g3_ck c13_sp vdd pmos_lvt l=21n nfin=1
Nc13slavekeeppd c13_sp c13_sb vdd vdd pmos_lvt l=21n nfin=1
Nq13outn q13 c13_sb vss vss nmos_lvt l=21n nfin=2
Nq13outp q13 c13_sb vdd vdd pmos_lvt l=21n nfin=2
Nc14mastern c14_m g3_cb a2 vss nmos_lvt l=21n nfin=1
Nc14masterp c14_m g3_ck a2 vdd pmos_lvt l=21n nfin=1
Nc14masterinvn c14_mb c14_m vss vss nmos_lvt l=21n nfin=1
Nc14masterinvp c14_mb c14_m vdd vdd pmos_lvt l=21n nfin=1
Nc14masterkeepn c14_m g3_ck c14_mn vss nmos_lvt l=21n nfin=1
Nc14masterkeepnd c14_mn c14_mb vss vss nmos_lvt l=21n nfin=1
Nc14masterkeepp c14_m g3_cb c14_mp vdd pmos_lvt l=21n nfin=1
Nc14masterkeeppd c14_mp c14_mb vdd vdd pmos_lvt l=21n nfin=1
Nc14slaven c14_s g3_ck c14_mb vss nmos_lvt l=21n nfin=1
Nc14slavep c14_s g3_cb c14_mb vdd pmos_lvt l=21n nfin=1
Nc14slaveinvn c14_sb c14_s vss vss nmos_lvt l=21n nfin=1
Nc14slaveinvp c14_sb c14_s vdd vdd pmos_lvt l=21n nfin=1
Nc14slavekeepn c14_s g3_cb c14_sn vss nmos_lvt l=21n nfin=1
Nc14slavekeepnd c14_sn c14_sb vss vss nmos_lvt l=21n nfin=1
Nc14slavekeepp c14_s g3_ck c14_sp vdd pmos_lvt l=21n nfin=1
Nc14slavekeeppd c14_sp c14_sb vdd vdd pmos_lvt l=21n nfin=1
Nq14outn q14 c14_sb vss vss nmos_lvt l=21n nfin=2
Nq14outp q14 c14_sb vdd vdd pmos_lvt l=21n nfin=2
Nc15mastern c15_m g3_cb a3 vss nmos_lvt l=21n nfin=1
Nc15masterp c15_m g3_ck a3 vdd pmos_lvt l=21n nfin=1
Nc15masterinvn c15_mb c15_m vss vss nmos_lvt l=21n nfin=1
Nc15masterinvp c15_mb c15_m vdd vdd pmos_lvt l=21n nfin=1
Nc15masterkeepn c15_m g3_ck c15_mn vss nmos_lvt l=21n nfin=1
Nc15masterkeepnd c15_mn c15_mb vss vss nmos_lvt l=21n nfin=1
Nc15masterkeepp c15_m g3_cb c15_mp vdd pmos_lvt l=21n nfin=1
Nc15masterkeeppd c15_mp c15_mb vdd vdd pmos_lvt l=21n nfin=1
Nc15slaven c15_s g3_ck c15_mb vss nmos_lvt l=21n nfin=1
Nc15slavep c15_s g3_cb c15_mb vdd pmos_lvt l=21n nfin=1
Nc15slaveinvn c15_sb c15_s vss vss nmos_lvt l=21n nfin=1
Nc15slaveinvp c15_sb c15_s vdd vdd pmos_lvt l=21n nfin=1
Nc15slavekeepn c15_s g3_cb c15_sn vss nmos_lvt l=21n nfin=1
Nc15slavekeepnd c15_sn c15_sb vss vss nmos_lvt l=21n nfin=1
Nc15slavekeepp c15_s g3_ck c15_sp vdd pmos_lvt l=21n nfin=1
Nc15slavekeeppd c15_sp c15_sb vdd vdd pmos_lvt l=21n nfin=1
Nq15outn q15 c15_sb vss vss nmos_lvt l=21n nfin=2
Nq15outp q15 c15_sb vdd vdd pmos_lvt l=21n nfin=2

* word clock; 2 fins, then 4 to drive the logic and the output register clock
Nwordclockbn word_b c1g1 vss vss nmos_lvt l=21n nfin=2
Nwordclockbp word_b c1g1 vdd vdd pmos_lvt l=21n nfin=2
Nwordclockn clk1g word_b vss vss nmos_lvt l=21n nfin=4
Nwordclockp clk1g word_b vdd vdd pmos_lvt l=21n nfin=4

* output register clock, rising as clk1g falls; 4 fins for forty-eight 1-fin gates
Noutputclockn out_ck clk1g vss vss nmos_lvt l=21n nfin=4
Noutputclockp out_ck clk1g vdd vdd pmos_lvt l=21n nfin=4
Noutputclockbn out_cb out_ck vss vss nmos_lvt l=21n nfin=4
Noutputclockbp out_cb out_ck vdd vdd pmos_lvt l=21n nfin=4

* output register; 2-fin outputs for a logic input
No0mastern o0_m out_cb c0_sb vss nmos_lvt l=21n nfin=1
No0masterp o0_m out_ck c0_sb vdd pmos_lvt l=21n nfin=1
No0masterinvn o0_mb o0_m vss vss nmos_lvt l=21n nfin=1
No0masterinvp o0_mb o0_m vdd vdd pmos_lvt l=21n nfin=1
No0masterkeepn o0_m out_ck o0_mn vss nmos_lvt l=21n nfin=1
No0masterkeepnd o0_mn o0_mb vss vss nmos_lvt l=21n nfin=1
No0masterkeepp o0_m out_cb o0_mp vdd pmos_lvt l=21n nfin=1
No0masterkeeppd o0_mp o0_mb vdd vdd pmos_lvt l=21n nfin=1
No0slaven o0_s out_ck o0_mb vss nmos_lvt l=21n nfin=1
No0slavep o0_s out_cb o0_mb vdd pmos_lvt l=21n nfin=1
No0slaveinvn o0_sb o0_s vss vss nmos_lvt l=21n nfin=1
No0slaveinvp o0_sb o0_s vdd vdd pmos_lvt l=21n nfin=1
No0slavekeepn o0_s out_cb o0_sn vss nmos_lvt l=21n nfin=1
No0slavekeepnd o0_sn o0_sb vss vss nmos_lvt l=21n nfin=1
No0slavekeepp o0_s out_ck o0_sp vdd pmos_lvt l=21n nfin=1
No0slavekeeppd o0_sp o0_sb vdd vdd pmos_lvt l=21n nfin=1
Nq0outn q0 o0_sb vss vss nmos_lvt l=21n nfin=2
Nq0outp q0 o0_sb vdd vdd pmos_lvt l=21n nfin=2
No1mastern o1_m out_cb c1_sb vss nmos_lvt l=21n nfin=1
No1masterp o1_m out_ck c1_sb vdd pmos_lvt l=21n nfin=1
No1masterinvn o1_mb o1_m vss vss nmos_lvt l=21n nfin=1
No1masterinvp o1_mb o1_m vdd vdd pmos_lvt l=21n nfin=1
No1masterkeepn o1_m out_ck o1_mn vss nmos_lvt l=21n nfin=1
No1masterkeepnd o1_mn o1_mb vss vss nmos_lvt l=21n nfin=1
No1masterkeepp o1_m out_cb o1_mp vdd pmos_lvt l=21n nfin=1
No1masterkeeppd o1_mp o1_mb vdd vdd pmos_lvt l=21n nfin=1
No1slaven o1_s out_ck o1_mb vss nmos_lvt l=21n nfin=1
No1slavep o1_s out_cb o1_mb vdd pmos_lvt l=21n nfin=1
No1slaveinvn o1_sb o1_s vss vss nmos_lvt l=21n nfin=1
No1slaveinvp o1_sb o1_s vdd vdd pmos_lvt l=21n nfin=1
No1slavekeepn o1_s out_cb o1_sn vss nmos_lvt l=21n nfin=1
No1slavekeepnd o1_sn o1_sb vss vss nmos_lvt l=21n nfin=1
No1slavekeepp o1_s out_ck o1_sp vdd pmos_lvt l=21n nfin=1
No1slavekeeppd o1_sp o1_sb vdd vdd pmos_lvt l=21n nfin=1
Nq1outn q1 o1_sb vss vss nmos_lvt l=21n nfin=2
Nq1outp q1 o1_sb vdd vdd pmos_lvt l=21n nfin=2
No2mastern o2_m out_cb c2_sb vss nmos_lvt l=21n nfin=1
No2masterp o2_m out_ck c2_sb vdd pmos_lvt l=21n nfin=1
No2masterinvn o2_mb o2_m vss vss nmos_lvt l=21n nfin=1
No2masterinvp o2_mb o2_m vdd vdd pmos_lvt l=21n nfin=1
No2masterkeepn o2_m out_ck o2_mn vss nmos_lvt l=21n nfin=1
No2masterkeepnd o2_mn o2_mb vss vss nmos_lvt l=21n nfin=1
No2masterkeepp o2_m out_cb o2_mp vdd pmos_lvt l=21n nfin=1
No2masterkeeppd o2_mp o2_mb vdd vdd pmos_lvt l=21n nfin=1
No2slaven o2_s out_ck o2_mb vss nmos_lvt l=21n nfin=1
No2slavep o2_s out_cb o2_mb vdd pmos_lvt l=21n nfin=1
No2slaveinvn o2_sb o2_s vss vss nmos_lvt l=21n nfin=1
No2slaveinvp o2_sb o2_s vdd vdd pmos_lvt l=21n nfin=1
No2slavekeepn o2_s out_cb o2_sn vss nmos_lvt l=21n nfin=1
No2slavekeepnd o2_sn o2_sb vss vss nmos_lvt l=21n nfin=1
No2slavekeepp o2_s out_ck o2_sp vdd pmos_lvt l=21n nfin=1
No2slavekeeppd o2_sp o2_sb vdd vdd pmos_lvt l=21n nfin=1
Nq2outn q2 o2_sb vss vss nmos_lvt l=21n nfin=2
Nq2outp q2 o2_sb vdd vdd pmos_lvt l=21n nfin=2
No3mastern o3_m out_cb c3_sb vss nmos_lvt l=21n nfin=1
No3masterp o3_m out_ck c3_sb vdd pmos_lvt l=21n nfin=1
No3masterinvn o3_mb o3_m vss vss nmos_lvt l=21n nfin=1
No3masterinvp o3_mb o3_m vdd vdd pmos_lvt l=21n nfin=1
No3masterkeepn o3_m out_ck o3_mn vss nmos_lvt l=21n nfin=1
No3masterkeepnd o3_mn o3_mb vss vss nmos_lvt l=21n nfin=1
No3masterkeepp o3_m out_cb o3_mp vdd pmos_lvt l=21n nfin=1
No3masterkeeppd o3_mp o3_mb vdd vdd pmos_lvt l=21n nfin=1
No3slaven o3_s out_ck o3_mb vss nmos_lvt l=21n nfin=1
No3slavep o3_s out_cb o3_mb vdd pmos_lvt l=21n nfin=1
No3slaveinvn o3_sb o3_s vss vss nmos_lvt l=21n nfin=1
No3slaveinvp o3_sb o3_s vdd vdd pmos_lvt l=21n nfin=1
No3slavekeepn o3_s out_cb o3_sn vss nmos_lvt l=21n nfin=1
No3slavekeepnd o3_sn o3_sb vss vss nmos_lvt l=21n nfin=1
No3slavekeepp o3_s out_ck o3_sp vdd pmos_lvt l=21n nfin=1
No3slavekeeppd o3_sp o3_sb vdd vdd pmos_lvt l=21n nfin=1
Nq3outn q3 o3_sb vss vss nmos_lvt l=21n nfin=2
Nq3outp q3 o3_sb vdd vdd pmos_lvt l=21n nfin=2
No4mastern o4_m out_cb c4_sb vss nmos_lvt l=21n nfin=1
No4masterp o4_m out_ck c4_sb vdd pmos_lvt l=21n nfin=1
No4masterinvn o4_mb o4_m vss vss nmos_lvt l=21n nfin=1
No4masterinvp o4_mb o4_m vdd vdd pmos_lvt l=21n nfin=1
No4masterkeepn o4_m out_ck o4_mn vss nmos_lvt l=21n nfin=1
No4masterkeepnd o4_mn o4_mb vss vss nmos_lvt l=21n nfin=1
No4masterkeepp o4_m out_cb o4_mp vdd pmos_lvt l=21n nfin=1
No4masterkeeppd o4_mp o4_mb vdd vdd pmos_lvt l=21n nfin=1
No4slaven o4_s out_ck o4_mb vss nmos_lvt l=21n nfin=1
No4slavep o4_s out_cb o4_mb vdd pmos_lvt l=21n nfin=1
No4slaveinvn o4_sb o4_s vss vss nmos_lvt l=21n nfin=1
No4slaveinvp o4_sb o4_s vdd vdd pmos_lvt l=21n nfin=1
No4slavekeepn o4_s out_cb o4_sn vss nmos_lvt l=21n nfin=1
No4slavekeepnd o4_sn o4_sb vss vss nmos_lvt l=21n nfin=1
No4slavekeepp o4_s out_ck o4_sp vdd pmos_lvt l=21n nfin=1
No4slavekeeppd o4_sp o4_sb vdd vdd pmos_lvt l=21n nfin=1
Nq4outn q4 o4_sb vss vss nmos_lvt l=21n nfin=2
Nq4outp q4 o4_sb vdd vdd pmos_lvt l=21n nfin=2
No5mastern o5_m out_cb c5_sb vss nmos_lvt l=21n nfin=1
No5masterp o5_m out_ck c5_sb vdd pmos_lvt l=21n nfin=1
No5masterinvn o5_mb o5_m vss vss nmos_lvt l=21n nfin=1
No5masterinvp o5_mb o5_m vdd vdd pmos_lvt l=21n nfin=1
No5masterkeepn o5_m out_ck o5_mn vss nmos_lvt l=21n nfin=1
No5masterkeepnd o5_mn o5_mb vss vss nmos_lvt l=21n nfin=1
No5masterkeepp o5_m out_cb o5_mp vdd pmos_lvt l=21n nfin=1
No5masterkeeppd o5_mp o5_mb vdd vdd pmos_lvt l=21n nfin=1
No5slaven o5_s out_ck o5_mb vss nmos_lvt l=21n nfin=1
No5slavep o5_s out_cb o5_mb vdd pmos_lvt l=21n nfin=1
No5slaveinvn o5_sb o5_s vss vss nmos_lvt l=21n nfin=1
No5slaveinvp o5_sb o5_s vdd vdd pmos_lvt l=21n nfin=1
No5slavekeepn o5_s out_cb o5_sn vss nmos_lvt l=21n nfin=1
No5slavekeepnd o5_sn o5_sb vss vss nmos_lvt l=21n nfin=1
No5slavekeepp o5_s out_ck o5_sp vdd pmos_lvt l=21n nfin=1
No5slavekeeppd o5_sp o5_sb vdd vdd pmos_lvt l=21n nfin=1
Nq5outn q5 o5_sb vss vss nmos_lvt l=21n nfin=2
Nq5outp q5 o5_sb vdd vdd pmos_lvt l=21n nfin=2
No6mastern o6_m out_cb c6_sb vss nmos_lvt l=21n nfin=1
No6masterp o6_m out_ck c6_sb vdd pmos_lvt l=21n nfin=1
No6masterinvn o6_mb o6_m vss vss nmos_lvt l=21n nfin=1
No6masterinvp o6_mb o6_m vdd vdd pmos_lvt l=21n nfin=1
No6masterkeepn o6_m out_ck o6_mn vss nmos_lvt l=21n nfin=1
No6masterkeepnd o6_mn o6_mb vss vss nmos_lvt l=21n nfin=1
No6masterkeepp o6_m out_cb o6_mp vdd pmos_lvt l=21n nfin=1
No6masterkeeppd o6_mp o6_mb vdd vdd pmos_lvt l=21n nfin=1
No6slaven o6_s out_ck o6_mb vss nmos_lvt l=21n nfin=1
No6slavep o6_s out_cb o6_mb vdd pmos_lvt l=21n nfin=1
No6slaveinvn o6_sb o6_s vss vss nmos_lvt l=21n nfin=1
No6slaveinvp o6_sb o6_s vdd vdd pmos_lvt l=21n nfin=1
No6slavekeepn o6_s out_cb o6_sn vss nmos_lvt l=21n nfin=1
No6slavekeepnd o6_sn o6_sb vss vss nmos_lvt l=21n nfin=1
No6slavekeepp o6_s out_ck o6_sp vdd pmos_lvt l=21n nfin=1
No6slavekeeppd o6_sp o6_sb vdd vdd pmos_lvt l=21n nfin=1
Nq6outn q6 o6_sb vss vss nmos_lvt l=21n nfin=2
Nq6outp q6 o6_sb vdd vdd pmos_lvt l=21n nfin=2
No7mastern o7_m out_cb c7_sb vss nmos_lvt l=21n nfin=1
No7masterp o7_m out_ck c7_sb vdd pmos_lvt l=21n nfin=1
No7masterinvn o7_mb o7_m vss vss nmos_lvt l=21n nfin=1
No7masterinvp o7_mb o7_m vdd vdd pmos_lvt l=21n nfin=1
No7masterkeepn o7_m out_ck o7_mn vss nmos_lvt l=21n nfin=1
No7masterkeepnd o7_mn o7_mb vss vss nmos_lvt l=21n nfin=1
No7masterkeepp o7_m out_cb o7_mp vdd pmos_lvt l=21n nfin=1
No7masterkeeppd o7_mp o7_mb vdd vdd pmos_lvt l=21n nfin=1
No7slaven o7_s out_ck o7_mb vss nmos_lvt l=21n nfin=1
No7slavep o7_s out_cb o7_mb vdd pmos_lvt l=21n nfin=1
No7slaveinvn o7_sb o7_s vss vss nmos_lvt l=21n nfin=1
No7slaveinvp o7_sb o7_s vdd vdd pmos_lvt l=21n nfin=1
No7slavekeepn o7_s out_cb o7_sn vss nmos_lvt l=21n nfin=1
No7slavekeepnd o7_sn o7_sb vss vss nmos_lvt l=21n nfin=1
No7slavekeepp o7_s out_ck o7_sp vdd pmos_lvt l=21n nfin=1
No7slavekeeppd o7_sp o7_sb vdd vdd pmos_lvt l=21n nfin=1
Nq7outn q7 o7_sb vss vss nmos_lvt l=21n nfin=2
Nq7outp q7 o7_sb vdd vdd pmos_lvt l=21n nfin=2
No8mastern o8_m out_cb c8_sb vss nmos_lvt l=21n nfin=1
No8masterp o8_m out_ck c8_sb vdd pmos_lvt l=21n nfin=1
No8masterinvn o8_mb o8_m vss vss nmos_lvt l=21n nfin=1
No8masterinvp o8_mb o8_m vdd vdd pmos_lvt l=21n nfin=1
No8masterkeepn o8_m out_ck o8_mn vss nmos_lvt l=21n nfin=1
No8masterkeepnd o8_mn o8_mb vss vss nmos_lvt l=21n nfin=1
No8masterkeepp o8_m out_cb o8_mp vdd pmos_lvt l=21n nfin=1
No8masterkeeppd o8_mp o8_mb vdd vdd pmos_lvt l=21n nfin=1
No8slaven o8_s out_ck o8_mb vss nmos_lvt l=21n nfin=1
No8slavep o8_s out_cb o8_mb vdd pmos_lvt l=21n nfin=1
No8slaveinvn o8_sb o8_s vss vss nmos_lvt l=21n nfin=1
No8slaveinvp o8_sb o8_s vdd vdd pmos_lvt l=21n nfin=1
No8slavekeepn o8_s out_cb o8_sn vss nmos_lvt l=21n nfin=1
No8slavekeepnd o8_sn o8_sb vss vss nmos_lvt l=21n nfin=1
No8slavekeepp o8_s out_ck o8_sp vdd pmos_lvt l=21n nfin=1
No8slavekeeppd o8_sp o8_sb vdd vdd pmos_lvt l=21n nfin=1
Nq8outn q8 o8_sb vss vss nmos_lvt l=21n nfin=2
Nq8outp q8 o8_sb vdd vdd pmos_lvt l=21n nfin=2
No9mastern o9_m out_cb c9_sb vss nmos_lvt l=21n nfin=1
No9masterp o9_m out_ck c9_sb vdd pmos_lvt l=21n nfin=1
No9masterinvn o9_mb o9_m vss vss nmos_lvt l=21n nfin=1
No9masterinvp o9_mb o9_m vdd vdd pmos_lvt l=21n nfin=1
No9masterkeepn o9_m out_ck o9_mn vss nmos_lvt l=21n nfin=1
No9masterkeepnd o9_mn o9_mb vss vss nmos_lvt l=21n nfin=1
No9masterkeepp o9_m out_cb o9_mp vdd pmos_lvt l=21n nfin=1
No9masterkeeppd o9_mp o9_mb vdd vdd pmos_lvt l=21n nfin=1
No9slaven o9_s out_ck o9_mb vss nmos_lvt l=21n nfin=1
No9slavep o9_s out_cb o9_mb vdd pmos_lvt l=21n nfin=1
No9slaveinvn o9_sb o9_s vss vss nmos_lvt l=21n nfin=1
No9slaveinvp o9_sb o9_s vdd vdd pmos_lvt l=21n nfin=1
No9slavekeepn o9_s out_cb o9_sn vss nmos_lvt l=21n nfin=1
No9slavekeepnd o9_sn o9_sb vss vss nmos_lvt l=21n nfin=1
No9slavekeepp o9_s out_ck o9_sp vdd pmos_lvt l=21n nfin=1
No9slavekeeppd o9_sp o9_sb vdd vdd pmos_lvt l=21n nfin=1
Nq9outn q9 o9_sb vss vss nmos_lvt l=21n nfin=2
Nq9outp q9 o9_sb vdd vdd pmos_lvt l=21n nfin=2
No10mastern o10_m out_cb c10_sb vss nmos_lvt l=21n nfin=1
No10masterp o10_m out_ck c10_sb vdd pmos_lvt l=21n nfin=1
No10masterinvn o10_mb o10_m vss vss nmos_lvt l=21n nfin=1
No10masterinvp o10_mb o10_m vdd vdd pmos_lvt l=21n nfin=1
No10masterkeepn o10_m out_ck o10_mn vss nmos_lvt l=21n nfin=1
No10masterkeepnd o10_mn o10_mb vss vss nmos_lvt l=21n nfin=1
No10masterkeepp o10_m out_cb o10_mp vdd pmos_lvt l=21n nfin=1
No10masterkeeppd o10_mp o10_mb vdd vdd pmos_lvt l=21n nfin=1
No10slaven o10_s out_ck o10_mb vss nmos_lvt l=21n nfin=1
No10slavep o10_s out_cb o10_mb vdd pmos_lvt l=21n nfin=1
No10slaveinvn o10_sb o10_s vss vss nmos_lvt l=21n nfin=1
No10slaveinvp o10_sb o10_s vdd vdd pmos_lvt l=21n nfin=1
No10slavekeepn o10_s out_cb o10_sn vss nmos_lvt l=21n nfin=1
No10slavekeepnd o10_sn o10_sb vss vss nmos_lvt l=21n nfin=1
No10slavekeepp o10_s out_ck o10_sp vdd pmos_lvt l=21n nfin=1
No10slavekeeppd o10_sp o10_sb vdd vdd pmos_lvt l=21n nfin=1
Nq10outn q10 o10_sb vss vss nmos_lvt l=21n nfin=2
Nq10outp q10 o10_sb vdd vdd pmos_lvt l=21n nfin=2
No11mastern o11_m out_cb c11_sb vss nmos_lvt l=21n nfin=1
No11masterp o11_m out_ck c11_sb vdd pmos_lvt l=21n nfin=1
No11masterinvn o11_mb o11_m vss vss nmos_lvt l=21n nfin=1
No11masterinvp o11_mb o11_m vdd vdd pmos_lvt l=21n nfin=1
No11masterkeepn o11_m out_ck o11_mn vss nmos_lvt l=21n nfin=1
No11masterkeepnd o11_mn o11_mb vss vss nmos_lvt l=21n nfin=1
No11masterkeepp o11_m out_cb o11_mp vdd pmos_lvt l=21n nfin=1
No11masterkeeppd o11_mp o11_mb vdd vdd pmos_lvt l=21n nfin=1
No11slaven o11_s out_ck o11_mb vss nmos_lvt l=21n nfin=1
No11slavep o11_s out_cb o11_mb vdd pmos_lvt l=21n nfin=1
No11slaveinvn o11_sb o11_s vss vss nmos_lvt l=21n nfin=1
No11slaveinvp o11_sb o11_s vdd vdd pmos_lvt l=21n nfin=1
No11slavekeepn o11_s out_cb o11_sn vss nmos_lvt l=21n nfin=1
No11slavekeepnd o11_sn o11_sb vss vss nmos_lvt l=21n nfin=1
No11slavekeepp o11_s out_ck o11_sp vdd pmos_lvt l=21n nfin=1
No11slavekeeppd o11_sp o11_sb vdd vdd pmos_lvt l=21n nfin=1
Nq11outn q11 o11_sb vss vss nmos_lvt l=21n nfin=2
Nq11outp q11 o11_sb vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_d0b d0b vss {0.15f*wire_scale}
Cw_d1b d1b vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_ph_cb ph_cb vss {0.15f*wire_scale}
Cw_ph_ck ph_ck vss {0.15f*wire_scale}
Cw_r0_m r0_m vss {0.15f*wire_scale}
Cw_r0_mb r0_mb vss {0.15f*wire_scale}
Cw_r0_mn r0_mn vss {0.15f*wire_scale}
Cw_r0_mp r0_mp vss {0.15f*wire_scale}
Cw_r0_s r0_s vss {0.15f*wire_scale}
Cw_a0 a0 vss {0.15f*wire_scale}
Cw_r0_sn r0_sn vss {0.15f*wire_scale}
Cw_r0_sp r0_sp vss {0.15f*wire_scale}
Cw_r1_m r1_m vss {0.15f*wire_scale}
Cw_r1_mb r1_mb vss {0.15f*wire_scale}
Cw_r1_mn r1_mn vss {0.15f*wire_scale}
Cw_r1_mp r1_mp vss {0.15f*wire_scale}
Cw_r1_s r1_s vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_r1_sn r1_sn vss {0.15f*wire_scale}
Cw_r1_sp r1_sp vss {0.15f*wire_scale}
Cw_g0_cb g0_cb vss {0.15f*wire_scale}
Cw_g0_ck g0_ck vss {0.15f*wire_scale}
Cw_g1_cb g1_cb vss {0.15f*wire_scale}
Cw_g1_ck g1_ck vss {0.15f*wire_scale}
Cw_g2_cb g2_cb vss {0.15f*wire_scale}
Cw_g2_ck g2_ck vss {0.15f*wire_scale}
Cw_g3_cb g3_cb vss {0.15f*wire_scale}
Cw_g3_ck g3_ck vss {0.15f*wire_scale}
Cw_c0_m c0_m vss {0.15f*wire_scale}
Cw_c0_mb c0_mb vss {0.15f*wire_scale}
Cw_c0_mn c0_mn vss {0.15f*wire_scale}
Cw_c0_mp c0_mp vss {0.15f*wire_scale}
Cw_c0_s c0_s vss {0.15f*wire_scale}
Cw_c0_sb c0_sb vss {0.15f*wire_scale}
Cw_c0_sn c0_sn vss {0.15f*wire_scale}
Cw_c0_sp c0_sp vss {0.15f*wire_scale}
Cw_c1_m c1_m vss {0.15f*wire_scale}
Cw_c1_mb c1_mb vss {0.15f*wire_scale}
Cw_c1_mn c1_mn vss {0.15f*wire_scale}
Cw_c1_mp c1_mp vss {0.15f*wire_scale}
Cw_c1_s c1_s vss {0.15f*wire_scale}
Cw_c1_sb c1_sb vss {0.15f*wire_scale}
Cw_c1_sn c1_sn vss {0.15f*wire_scale}
Cw_c1_sp c1_sp vss {0.15f*wire_scale}
Cw_c2_m c2_m vss {0.15f*wire_scale}
Cw_c2_mb c2_mb vss {0.15f*wire_scale}
Cw_c2_mn c2_mn vss {0.15f*wire_scale}
Cw_c2_mp c2_mp vss {0.15f*wire_scale}
Cw_c2_s c2_s vss {0.15f*wire_scale}
Cw_c2_sb c2_sb vss {0.15f*wire_scale}
Cw_c2_sn c2_sn vss {0.15f*wire_scale}
Cw_c2_sp c2_sp vss {0.15f*wire_scale}
Cw_c3_m c3_m vss {0.15f*wire_scale}
Cw_c3_mb c3_mb vss {0.15f*wire_scale}
Cw_c3_mn c3_mn vss {0.15f*wire_scale}
Cw_c3_mp c3_mp vss {0.15f*wire_scale}
Cw_c3_s c3_s vss {0.15f*wire_scale}
Cw_c3_sb c3_sb vss {0.15f*wire_scale}
Cw_c3_sn c3_sn vss {0.15f*wire_scale}
Cw_c3_sp c3_sp vss {0.15f*wire_scale}
Cw_c4_m c4_m vss {0.15f*wire_scale}
Cw_c4_mb c4_mb vss {0.15f*wire_scale}
Cw_c4_mn c4_mn vss {0.15f*wire_scale}
Cw_c4_mp c4_mp vss {0.15f*wire_scale}
Cw_c4_s c4_s vss {0.15f*wire_scale}
Cw_c4_sb c4_sb vss {0.15f*wire_scale}
Cw_c4_sn c4_sn vss {0.15f*wire_scale}
Cw_c4_sp c4_sp vss {0.15f*wire_scale}
Cw_c5_m c5_m vss {0.15f*wire_scale}
Cw_c5_mb c5_mb vss {0.15f*wire_scale}
Cw_c5_mn c5_mn vss {0.15f*wire_scale}
Cw_c5_mp c5_mp vss {0.15f*wire_scale}
Cw_c5_s c5_s vss {0.15f*wire_scale}
Cw_c5_sb c5_sb vss {0.15f*wire_scale}
Cw_c5_sn c5_sn vss {0.15f*wire_scale}
Cw_c5_sp c5_sp vss {0.15f*wire_scale}
Cw_c6_m c6_m vss {0.15f*wire_scale}
Cw_c6_mb c6_mb vss {0.15f*wire_scale}
Cw_c6_mn c6_mn vss {0.15f*wire_scale}
Cw_c6_mp c6_mp vss {0.15f*wire_scale}
Cw_c6_s c6_s vss {0.15f*wire_scale}
Cw_c6_sb c6_sb vss {0.15f*wire_scale}
Cw_c6_sn c6_sn vss {0.15f*wire_scale}
Cw_c6_sp c6_sp vss {0.15f*wire_scale}
Cw_c7_m c7_m vss {0.15f*wire_scale}
Cw_c7_mb c7_mb vss {0.15f*wire_scale}
Cw_c7_mn c7_mn vss {0.15f*wire_scale}
Cw_c7_mp c7_mp vss {0.15f*wire_scale}
Cw_c7_s c7_s vss {0.15f*wire_scale}
Cw_c7_sb c7_sb vss {0.15f*wire_scale}
Cw_c7_sn c7_sn vss {0.15f*wire_scale}
Cw_c7_sp c7_sp vss {0.15f*wire_scale}
Cw_c8_m c8_m vss {0.15f*wire_scale}
Cw_c8_mb c8_mb vss {0.15f*wire_scale}
Cw_c8_mn c8_mn vss {0.15f*wire_scale}
Cw_c8_mp c8_mp vss {0.15f*wire_scale}
Cw_c8_s c8_s vss {0.15f*wire_scale}
Cw_c8_sb c8_sb vss {0.15f*wire_scale}
Cw_c8_sn c8_sn vss {0.15f*wire_scale}
Cw_c8_sp c8_sp vss {0.15f*wire_scale}
Cw_c9_m c9_m vss {0.15f*wire_scale}
Cw_c9_mb c9_mb vss {0.15f*wire_scale}
Cw_c9_mn c9_mn vss {0.15f*wire_scale}
Cw_c9_mp c9_mp vss {0.15f*wire_scale}
Cw_c9_s c9_s vss {0.15f*wire_scale}
Cw_c9_sb c9_sb vss {0.15f*wire_scale}
Cw_c9_sn c9_sn vss {0.15f*wire_scale}
Cw_c9_sp c9_sp vss {0.15f*wire_scale}
Cw_c10_m c10_m vss {0.15f*wire_scale}
Cw_c10_mb c10_mb vss {0.15f*wire_scale}
Cw_c10_mn c10_mn vss {0.15f*wire_scale}
Cw_c10_mp c10_mp vss {0.15f*wire_scale}
Cw_c10_s c10_s vss {0.15f*wire_scale}
Cw_c10_sb c10_sb vss {0.15f*wire_scale}
Cw_c10_sn c10_sn vss {0.15f*wire_scale}
Cw_c10_sp c10_sp vss {0.15f*wire_scale}
Cw_c11_m c11_m vss {0.15f*wire_scale}
Cw_c11_mb c11_mb vss {0.15f*wire_scale}
Cw_c11_mn c11_mn vss {0.15f*wire_scale}
Cw_c11_mp c11_mp vss {0.15f*wire_scale}
Cw_c11_s c11_s vss {0.15f*wire_scale}
Cw_c11_sb c11_sb vss {0.15f*wire_scale}
Cw_c11_sn c11_sn vss {0.15f*wire_scale}
Cw_c11_sp c11_sp vss {0.15f*wire_scale}
Cw_c12_m c12_m vss {0.15f*wire_scale}
Cw_c12_mb c12_mb vss {0.15f*wire_scale}
Cw_c12_mn c12_mn vss {0.15f*wire_scale}
Cw_c12_mp c12_mp vss {0.15f*wire_scale}
Cw_c12_s c12_s vss {0.15f*wire_scale}
Cw_c12_sb c12_sb vss {0.15f*wire_scale}
Cw_c12_sn c12_sn vss {0.15f*wire_scale}
Cw_c12_sp c12_sp vss {0.15f*wire_scale}
Cw_c13_m c13_m vss {0.15f*wire_scale}
Cw_c13_mb c13_mb vss {0.15f*wire_scale}
Cw_c13_mn c13_mn vss {0.15f*wire_scale}
Cw_c13_mp c13_mp vss {0.15f*wire_scale}
Cw_c13_s c13_s vss {0.15f*wire_scale}
Cw_c13_sb c13_sb vss {0.15f*wire_scale}
Cw_c13_sn c13_sn vss {0.15f*wire_scale}
Cw_c13_sp c13_sp vss {0.15f*wire_scale}
Cw_c14_m c14_m vss {0.15f*wire_scale}
Cw_c14_mb c14_mb vss {0.15f*wire_scale}
Cw_c14_mn c14_mn vss {0.15f*wire_scale}
Cw_c14_mp c14_mp vss {0.15f*wire_scale}
Cw_c14_s c14_s vss {0.15f*wire_scale}
Cw_c14_sb c14_sb vss {0.15f*wire_scale}
Cw_c14_sn c14_sn vss {0.15f*wire_scale}
Cw_c14_sp c14_sp vss {0.15f*wire_scale}
Cw_c15_m c15_m vss {0.15f*wire_scale}
Cw_c15_mb c15_mb vss {0.15f*wire_scale}
Cw_c15_mn c15_mn vss {0.15f*wire_scale}
Cw_c15_mp c15_mp vss {0.15f*wire_scale}
Cw_c15_s c15_s vss {0.15f*wire_scale}
Cw_c15_sb c15_sb vss {0.15f*wire_scale}
Cw_c15_sn c15_sn vss {0.15f*wire_scale}
Cw_c15_sp c15_sp vss {0.15f*wire_scale}
Cw_word_b word_b vss {0.15f*wire_scale}
Cw_out_ck out_ck vss {0.15f*wire_scale}
Cw_out_cb out_cb vss {0.15f*wire_scale}
Cw_o0_m o0_m vss {0.15f*wire_scale}
Cw_o0_mb o0_mb vss {0.15f*wire_scale}
Cw_o0_mn o0_mn vss {0.15f*wire_scale}
Cw_o0_mp o0_mp vss {0.15f*wire_scale}
Cw_o0_s o0_s vss {0.15f*wire_scale}
Cw_o0_sb o0_sb vss {0.15f*wire_scale}
Cw_o0_sn o0_sn vss {0.15f*wire_scale}
Cw_o0_sp o0_sp vss {0.15f*wire_scale}
Cw_o1_m o1_m vss {0.15f*wire_scale}
Cw_o1_mb o1_mb vss {0.15f*wire_scale}
Cw_o1_mn o1_mn vss {0.15f*wire_scale}
Cw_o1_mp o1_mp vss {0.15f*wire_scale}
Cw_o1_s o1_s vss {0.15f*wire_scale}
Cw_o1_sb o1_sb vss {0.15f*wire_scale}
Cw_o1_sn o1_sn vss {0.15f*wire_scale}
Cw_o1_sp o1_sp vss {0.15f*wire_scale}
Cw_o2_m o2_m vss {0.15f*wire_scale}
Cw_o2_mb o2_mb vss {0.15f*wire_scale}
Cw_o2_mn o2_mn vss {0.15f*wire_scale}
Cw_o2_mp o2_mp vss {0.15f*wire_scale}
Cw_o2_s o2_s vss {0.15f*wire_scale}
Cw_o2_sb o2_sb vss {0.15f*wire_scale}
Cw_o2_sn o2_sn vss {0.15f*wire_scale}
Cw_o2_sp o2_sp vss {0.15f*wire_scale}
Cw_o3_m o3_m vss {0.15f*wire_scale}
Cw_o3_mb o3_mb vss {0.15f*wire_scale}
Cw_o3_mn o3_mn vss {0.15f*wire_scale}
Cw_o3_mp o3_mp vss {0.15f*wire_scale}
Cw_o3_s o3_s vss {0.15f*wire_scale}
Cw_o3_sb o3_sb vss {0.15f*wire_scale}
Cw_o3_sn o3_sn vss {0.15f*wire_scale}
Cw_o3_sp o3_sp vss {0.15f*wire_scale}
Cw_o4_m o4_m vss {0.15f*wire_scale}
Cw_o4_mb o4_mb vss {0.15f*wire_scale}
Cw_o4_mn o4_mn vss {0.15f*wire_scale}
Cw_o4_mp o4_mp vss {0.15f*wire_scale}
Cw_o4_s o4_s vss {0.15f*wire_scale}
Cw_o4_sb o4_sb vss {0.15f*wire_scale}
Cw_o4_sn o4_sn vss {0.15f*wire_scale}
Cw_o4_sp o4_sp vss {0.15f*wire_scale}
Cw_o5_m o5_m vss {0.15f*wire_scale}
Cw_o5_mb o5_mb vss {0.15f*wire_scale}
Cw_o5_mn o5_mn vss {0.15f*wire_scale}
Cw_o5_mp o5_mp vss {0.15f*wire_scale}
Cw_o5_s o5_s vss {0.15f*wire_scale}
Cw_o5_sb o5_sb vss {0.15f*wire_scale}
Cw_o5_sn o5_sn vss {0.15f*wire_scale}
Cw_o5_sp o5_sp vss {0.15f*wire_scale}
Cw_o6_m o6_m vss {0.15f*wire_scale}
Cw_o6_mb o6_mb vss {0.15f*wire_scale}
Cw_o6_mn o6_mn vss {0.15f*wire_scale}
Cw_o6_mp o6_mp vss {0.15f*wire_scale}
Cw_o6_s o6_s vss {0.15f*wire_scale}
Cw_o6_sb o6_sb vss {0.15f*wire_scale}
Cw_o6_sn o6_sn vss {0.15f*wire_scale}
Cw_o6_sp o6_sp vss {0.15f*wire_scale}
Cw_o7_m o7_m vss {0.15f*wire_scale}
Cw_o7_mb o7_mb vss {0.15f*wire_scale}
Cw_o7_mn o7_mn vss {0.15f*wire_scale}
Cw_o7_mp o7_mp vss {0.15f*wire_scale}
Cw_o7_s o7_s vss {0.15f*wire_scale}
Cw_o7_sb o7_sb vss {0.15f*wire_scale}
Cw_o7_sn o7_sn vss {0.15f*wire_scale}
Cw_o7_sp o7_sp vss {0.15f*wire_scale}
Cw_o8_m o8_m vss {0.15f*wire_scale}
Cw_o8_mb o8_mb vss {0.15f*wire_scale}
Cw_o8_mn o8_mn vss {0.15f*wire_scale}
Cw_o8_mp o8_mp vss {0.15f*wire_scale}
Cw_o8_s o8_s vss {0.15f*wire_scale}
Cw_o8_sb o8_sb vss {0.15f*wire_scale}
Cw_o8_sn o8_sn vss {0.15f*wire_scale}
Cw_o8_sp o8_sp vss {0.15f*wire_scale}
Cw_o9_m o9_m vss {0.15f*wire_scale}
Cw_o9_mb o9_mb vss {0.15f*wire_scale}
Cw_o9_mn o9_mn vss {0.15f*wire_scale}
Cw_o9_mp o9_mp vss {0.15f*wire_scale}
Cw_o9_s o9_s vss {0.15f*wire_scale}
Cw_o9_sb o9_sb vss {0.15f*wire_scale}
Cw_o9_sn o9_sn vss {0.15f*wire_scale}
Cw_o9_sp o9_sp vss {0.15f*wire_scale}
Cw_o10_m o10_m vss {0.15f*wire_scale}
Cw_o10_mb o10_mb vss {0.15f*wire_scale}
Cw_o10_mn o10_mn vss {0.15f*wire_scale}
Cw_o10_mp o10_mp vss {0.15f*wire_scale}
Cw_o10_s o10_s vss {0.15f*wire_scale}
Cw_o10_sb o10_sb vss {0.15f*wire_scale}
Cw_o10_sn o10_sn vss {0.15f*wire_scale}
Cw_o10_sp o10_sp vss {0.15f*wire_scale}
Cw_o11_m o11_m vss {0.15f*wire_scale}
Cw_o11_mb o11_mb vss {0.15f*wire_scale}
Cw_o11_mn o11_mn vss {0.15f*wire_scale}
Cw_o11_mp o11_mp vss {0.15f*wire_scale}
Cw_o11_s o11_s vss {0.15f*wire_scale}
Cw_o11_sb o11_sb vss {0.15f*wire_scale}
Cw_o11_sn o11_sn vss {0.15f*wire_scale}
Cw_o11_sp o11_sp vss {0.15f*wire_scale}
.ends
