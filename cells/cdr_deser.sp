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

* re-latch of d0 and d1; 2 fins on the slave inverter, which drives four capture flops
* a0..a3 carry the bits inverted, and every q output inverter restores them.
Xr0 d0b ph_ck ph_cb a0 vdd vss cdr_deser_flop output_fins=2
Xr1 d1b ph_ck ph_cb a1 vdd vss cdr_deser_flop output_fins=2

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
Xc0 a0 g0_ck g0_cb c0_sb vdd vss cdr_deser_flop
Xc1 a1 g0_ck g0_cb c1_sb vdd vss cdr_deser_flop
Xc2 a2 g0_ck g0_cb c2_sb vdd vss cdr_deser_flop
Xc3 a3 g0_ck g0_cb c3_sb vdd vss cdr_deser_flop

* capture group 1
Xc4 a0 g1_ck g1_cb c4_sb vdd vss cdr_deser_flop
Xc5 a1 g1_ck g1_cb c5_sb vdd vss cdr_deser_flop
Xc6 a2 g1_ck g1_cb c6_sb vdd vss cdr_deser_flop
Xc7 a3 g1_ck g1_cb c7_sb vdd vss cdr_deser_flop

* capture group 2
Xc8 a0 g2_ck g2_cb c8_sb vdd vss cdr_deser_flop
Xc9 a1 g2_ck g2_cb c9_sb vdd vss cdr_deser_flop
Xc10 a2 g2_ck g2_cb c10_sb vdd vss cdr_deser_flop
Xc11 a3 g2_ck g2_cb c11_sb vdd vss cdr_deser_flop

* capture group 3; 2-fin outputs for a logic input
* Group 3 drives q12..q15 itself. c1g3 rises as clk1g falls, so these bits change with the
* output register, and a register behind group 3 would race its capture.
Xc12 a0 g3_ck g3_cb c12_sb vdd vss cdr_deser_flop
Nq12outn q12 c12_sb vss vss nmos_lvt l=21n nfin=2
Nq12outp q12 c12_sb vdd vdd pmos_lvt l=21n nfin=2
Xc13 a1 g3_ck g3_cb c13_sb vdd vss cdr_deser_flop
Nq13outn q13 c13_sb vss vss nmos_lvt l=21n nfin=2
Nq13outp q13 c13_sb vdd vdd pmos_lvt l=21n nfin=2
Xc14 a2 g3_ck g3_cb c14_sb vdd vss cdr_deser_flop
Nq14outn q14 c14_sb vss vss nmos_lvt l=21n nfin=2
Nq14outp q14 c14_sb vdd vdd pmos_lvt l=21n nfin=2
Xc15 a3 g3_ck g3_cb c15_sb vdd vss cdr_deser_flop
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
Xo0 c0_sb out_ck out_cb o0_sb vdd vss cdr_deser_flop
Nq0outn q0 o0_sb vss vss nmos_lvt l=21n nfin=2
Nq0outp q0 o0_sb vdd vdd pmos_lvt l=21n nfin=2
Xo1 c1_sb out_ck out_cb o1_sb vdd vss cdr_deser_flop
Nq1outn q1 o1_sb vss vss nmos_lvt l=21n nfin=2
Nq1outp q1 o1_sb vdd vdd pmos_lvt l=21n nfin=2
Xo2 c2_sb out_ck out_cb o2_sb vdd vss cdr_deser_flop
Nq2outn q2 o2_sb vss vss nmos_lvt l=21n nfin=2
Nq2outp q2 o2_sb vdd vdd pmos_lvt l=21n nfin=2
Xo3 c3_sb out_ck out_cb o3_sb vdd vss cdr_deser_flop
Nq3outn q3 o3_sb vss vss nmos_lvt l=21n nfin=2
Nq3outp q3 o3_sb vdd vdd pmos_lvt l=21n nfin=2
Xo4 c4_sb out_ck out_cb o4_sb vdd vss cdr_deser_flop
Nq4outn q4 o4_sb vss vss nmos_lvt l=21n nfin=2
Nq4outp q4 o4_sb vdd vdd pmos_lvt l=21n nfin=2
Xo5 c5_sb out_ck out_cb o5_sb vdd vss cdr_deser_flop
Nq5outn q5 o5_sb vss vss nmos_lvt l=21n nfin=2
Nq5outp q5 o5_sb vdd vdd pmos_lvt l=21n nfin=2
Xo6 c6_sb out_ck out_cb o6_sb vdd vss cdr_deser_flop
Nq6outn q6 o6_sb vss vss nmos_lvt l=21n nfin=2
Nq6outp q6 o6_sb vdd vdd pmos_lvt l=21n nfin=2
Xo7 c7_sb out_ck out_cb o7_sb vdd vss cdr_deser_flop
Nq7outn q7 o7_sb vss vss nmos_lvt l=21n nfin=2
Nq7outp q7 o7_sb vdd vdd pmos_lvt l=21n nfin=2
Xo8 c8_sb out_ck out_cb o8_sb vdd vss cdr_deser_flop
Nq8outn q8 o8_sb vss vss nmos_lvt l=21n nfin=2
Nq8outp q8 o8_sb vdd vdd pmos_lvt l=21n nfin=2
Xo9 c9_sb out_ck out_cb o9_sb vdd vss cdr_deser_flop
Nq9outn q9 o9_sb vss vss nmos_lvt l=21n nfin=2
Nq9outp q9 o9_sb vdd vdd pmos_lvt l=21n nfin=2
Xo10 c10_sb out_ck out_cb o10_sb vdd vss cdr_deser_flop
Nq10outn q10 o10_sb vss vss nmos_lvt l=21n nfin=2
Nq10outp q10 o10_sb vdd vdd pmos_lvt l=21n nfin=2
Xo11 c11_sb out_ck out_cb o11_sb vdd vss cdr_deser_flop
Nq11outn q11 o11_sb vss vss nmos_lvt l=21n nfin=2
Nq11outp q11 o11_sb vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_d0b d0b vss {0.15f*wire_scale}
Cw_d1b d1b vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_ph_cb ph_cb vss {0.15f*wire_scale}
Cw_ph_ck ph_ck vss {0.15f*wire_scale}
Cw_g0_cb g0_cb vss {0.15f*wire_scale}
Cw_g0_ck g0_ck vss {0.15f*wire_scale}
Cw_g1_cb g1_cb vss {0.15f*wire_scale}
Cw_g1_ck g1_ck vss {0.15f*wire_scale}
Cw_g2_cb g2_cb vss {0.15f*wire_scale}
Cw_g2_ck g2_ck vss {0.15f*wire_scale}
Cw_g3_cb g3_cb vss {0.15f*wire_scale}
Cw_g3_ck g3_ck vss {0.15f*wire_scale}
Cw_word_b word_b vss {0.15f*wire_scale}
Cw_out_ck out_ck vss {0.15f*wire_scale}
Cw_out_cb out_cb vss {0.15f*wire_scale}
.ends

* Every flop is a static master-slave flop, so it keeps its state through a slow or stopped
* clock during band search and with the leakage at 105 C.
.subckt cdr_deser_flop d ck cb q vdd vss output_fins=1

* master; 1 fin
Nmastern m cb d vss nmos_lvt l=21n nfin=1
Nmasterp m ck d vdd pmos_lvt l=21n nfin=1
Nmasterinvn mb m vss vss nmos_lvt l=21n nfin=1
Nmasterinvp mb m vdd vdd pmos_lvt l=21n nfin=1
Nmasterkeepn m ck mn vss nmos_lvt l=21n nfin=1
Nmasterkeepnd mn mb vss vss nmos_lvt l=21n nfin=1
Nmasterkeepp m cb mp vdd pmos_lvt l=21n nfin=1
Nmasterkeeppd mp mb vdd vdd pmos_lvt l=21n nfin=1

* slave; 1 fin, the output inverter output_fins
Nslaven s ck mb vss nmos_lvt l=21n nfin=1
Nslavep s cb mb vdd pmos_lvt l=21n nfin=1
Nslaveinvn q s vss vss nmos_lvt l=21n nfin={output_fins}
Nslaveinvp q s vdd vdd pmos_lvt l=21n nfin={output_fins}
Nslavekeepn s cb sn vss nmos_lvt l=21n nfin=1
Nslavekeepnd sn q vss vss nmos_lvt l=21n nfin=1
Nslavekeepp s ck sp vdd pmos_lvt l=21n nfin=1
Nslavekeeppd sp q vdd vdd pmos_lvt l=21n nfin=1

* wire loads, the output's among them
Cw_m m vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_mn mn vss {0.15f*wire_scale}
Cw_mp mp vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
.ends cdr_deser_flop
