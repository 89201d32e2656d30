* Alexander phase detector, transition gated, pass-gate logic
.subckt cdr_pd d0 d1 d2 d3 e0 e1 e2 e3 pd_en up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* enable
* 2 fins: one 2-fin inverter's load on each input pin, as the samplers are sized for
Nen_n en_b pd_en vss vss nmos_lvt l=21n nfin=2
Nen_p en_b pd_en vdd vdd pmos_lvt l=21n nfin=2

* data 0
* The enable acts here: with pd_en low every d_b is low and every d_t high, so each
* slice sees no transition and both outputs stay low.
* pin devices 2 fins; 8-fin enable PMOS so the stack rises close to an inverter
Nd0_pin_n d0_b d0 vss vss nmos_lvt l=21n nfin=2
Nd0_pin_p d0_b d0 d0_m vdd pmos_lvt l=21n nfin=2
Nd0_en_p d0_m en_b vdd vdd pmos_lvt l=21n nfin=8
* 1 fin: holds d_b low while disabled, never switches in operation
Nd0_en_n d0_b en_b vss vss nmos_lvt l=21n nfin=1
* 2 fins: four gates and the data of the previous slice's tn gate
Nd0_inv_n d0_t d0_b vss vss nmos_lvt l=21n nfin=2
Nd0_inv_p d0_t d0_b vdd vdd pmos_lvt l=21n nfin=2

* edge 0
* 2 fins each: pin load as above; the second stage lines e_t up with d_t
Ne0_pin_n e0_b e0 vss vss nmos_lvt l=21n nfin=2
Ne0_pin_p e0_b e0 vdd vdd pmos_lvt l=21n nfin=2
Ne0_inv_n e0_t e0_b vss vss nmos_lvt l=21n nfin=2
Ne0_inv_p e0_t e0_b vdd vdd pmos_lvt l=21n nfin=2

* data 1
* pin devices 2 fins; 8-fin enable PMOS so the stack rises close to an inverter
Nd1_pin_n d1_b d1 vss vss nmos_lvt l=21n nfin=2
Nd1_pin_p d1_b d1 d1_m vdd pmos_lvt l=21n nfin=2
Nd1_en_p d1_m en_b vdd vdd pmos_lvt l=21n nfin=8
* 1 fin: holds d_b low while disabled, never switches in operation
Nd1_en_n d1_b en_b vss vss nmos_lvt l=21n nfin=1
* 2 fins: four gates and the data of the previous slice's tn gate
Nd1_inv_n d1_t d1_b vss vss nmos_lvt l=21n nfin=2
Nd1_inv_p d1_t d1_b vdd vdd pmos_lvt l=21n nfin=2

* edge 1
* 2 fins each: pin load as above; the second stage lines e_t up with d_t
Ne1_pin_n e1_b e1 vss vss nmos_lvt l=21n nfin=2
Ne1_pin_p e1_b e1 vdd vdd pmos_lvt l=21n nfin=2
Ne1_inv_n e1_t e1_b vss vss nmos_lvt l=21n nfin=2
Ne1_inv_p e1_t e1_b vdd vdd pmos_lvt l=21n nfin=2

* data 2
* pin devices 2 fins; 8-fin enable PMOS so the stack rises close to an inverter
Nd2_pin_n d2_b d2 vss vss nmos_lvt l=21n nfin=2
Nd2_pin_p d2_b d2 d2_m vdd pmos_lvt l=21n nfin=2
Nd2_en_p d2_m en_b vdd vdd pmos_lvt l=21n nfin=8
* 1 fin: holds d_b low while disabled, never switches in operation
Nd2_en_n d2_b en_b vss vss nmos_lvt l=21n nfin=1
* 2 fins: four gates and the data of the previous slice's tn gate
Nd2_inv_n d2_t d2_b vss vss nmos_lvt l=21n nfin=2
Nd2_inv_p d2_t d2_b vdd vdd pmos_lvt l=21n nfin=2

* edge 2
* 2 fins each: pin load as above; the second stage lines e_t up with d_t
Ne2_pin_n e2_b e2 vss vss nmos_lvt l=21n nfin=2
Ne2_pin_p e2_b e2 vdd vdd pmos_lvt l=21n nfin=2
Ne2_inv_n e2_t e2_b vss vss nmos_lvt l=21n nfin=2
Ne2_inv_p e2_t e2_b vdd vdd pmos_lvt l=21n nfin=2

* data 3
* pin devices 2 fins; 8-fin enable PMOS so the stack rises close to an inverter
Nd3_pin_n d3_b d3 vss vss nmos_lvt l=21n nfin=2
Nd3_pin_p d3_b d3 d3_m vdd pmos_lvt l=21n nfin=2
Nd3_en_p d3_m en_b vdd vdd pmos_lvt l=21n nfin=8
* 1 fin: holds d_b low while disabled, never switches in operation
Nd3_en_n d3_b en_b vss vss nmos_lvt l=21n nfin=1
* 2 fins: four gates and the data of the previous slice's tn gate
Nd3_inv_n d3_t d3_b vss vss nmos_lvt l=21n nfin=2
Nd3_inv_p d3_t d3_b vdd vdd pmos_lvt l=21n nfin=2

* edge 3
* 2 fins each: pin load as above; the second stage lines e_t up with d_t
Ne3_pin_n e3_b e3 vss vss nmos_lvt l=21n nfin=2
Ne3_pin_p e3_b e3 vdd vdd pmos_lvt l=21n nfin=2
Ne3_inv_n e3_t e3_b vss vss nmos_lvt l=21n nfin=2
Ne3_inv_p e3_t e3_b vdd vdd pmos_lvt l=21n nfin=2

* slice 0
* Every gating signal is skewed to close fast and open slowly: tn rises through
* 2-fin PMOS and falls through 1-fin NMOS, x and xn rise through their pass PMOS
* but fall only once the other side has risen, and the outputs fall through
* 4-fin NMOS but rise through two 2-fin PMOS. An output then turns off before
* its inputs can cross and turns on after, which keeps simultaneous input edges
* from making glitches.
* tn = d xnor next d; PMOS 2 fins, NMOS 1 fin
Ntn0_ap tn0 d0_b d1_t vdd pmos_lvt l=21n nfin=2
Ntn0_an tn0 d0_t d1_t vss nmos_lvt l=21n nfin=1
Ntn0_bp tn0 d0_t d1_b vdd pmos_lvt l=21n nfin=2
Ntn0_bn tn0 d0_b d1_b vss nmos_lvt l=21n nfin=1
* x = d xor e and xn, pass PMOS 2 fins, cross-coupled 1-fin NMOS restore the low
Nx0_d1 x0 d0_b e0_b vdd pmos_lvt l=21n nfin=2
Nx0_d0 x0 d0_t e0_t vdd pmos_lvt l=21n nfin=2
Nxn0_d1 xn0 d0_b e0_t vdd pmos_lvt l=21n nfin=2
Nxn0_d0 xn0 d0_t e0_b vdd pmos_lvt l=21n nfin=2
Nx0_keep x0 xn0 vss vss nmos_lvt l=21n nfin=1
Nxn0_keep xn0 x0 vss vss nmos_lvt l=21n nfin=1
* up = nor(tn, xn), dn = nor(tn, x), 2-fin pull-ups; only one output can be high, so both share the top PMOS
Ns0_p s0 tn0 vdd vdd pmos_lvt l=21n nfin=2
Nup0_p up0 xn0 s0 vdd pmos_lvt l=21n nfin=2
Ndn0_p dn0 x0 s0 vdd pmos_lvt l=21n nfin=2
* 4 fins: fast turn-off into the V/I switch drivers
Nup0_tn up0 tn0 vss vss nmos_lvt l=21n nfin=4
Nup0_xn up0 xn0 vss vss nmos_lvt l=21n nfin=4
Ndn0_tn dn0 tn0 vss vss nmos_lvt l=21n nfin=4
Ndn0_x dn0 x0 vss vss nmos_lvt l=21n nfin=4

* slice 1
* tn = d xnor next d; PMOS 2 fins, NMOS 1 fin
Ntn1_ap tn1 d1_b d2_t vdd pmos_lvt l=21n nfin=2
Ntn1_an tn1 d1_t d2_t vss nmos_lvt l=21n nfin=1
Ntn1_bp tn1 d1_t d2_b vdd pmos_lvt l=21n nfin=2
Ntn1_bn tn1 d1_b d2_b vss nmos_lvt l=21n nfin=1
* x = d xor e and xn, pass PMOS 2 fins, cross-coupled 1-fin NMOS restore the low
Nx1_d1 x1 d1_b e1_b vdd pmos_lvt l=21n nfin=2
Nx1_d0 x1 d1_t e1_t vdd pmos_lvt l=21n nfin=2
Nxn1_d1 xn1 d1_b e1_t vdd pmos_lvt l=21n nfin=2
Nxn1_d0 xn1 d1_t e1_b vdd pmos_lvt l=21n nfin=2
Nx1_keep x1 xn1 vss vss nmos_lvt l=21n nfin=1
Nxn1_keep xn1 x1 vss vss nmos_lvt l=21n nfin=1
* up = nor(tn, xn), dn = nor(tn, x), 2-fin pull-ups; only one output can be high, so both share the top PMOS
Ns1_p s1 tn1 vdd vdd pmos_lvt l=21n nfin=2
Nup1_p up1 xn1 s1 vdd pmos_lvt l=21n nfin=2
Ndn1_p dn1 x1 s1 vdd pmos_lvt l=21n nfin=2
* 4 fins: fast turn-off into the V/I switch drivers
Nup1_tn up1 tn1 vss vss nmos_lvt l=21n nfin=4
Nup1_xn up1 xn1 vss vss nmos_lvt l=21n nfin=4
Ndn1_tn dn1 tn1 vss vss nmos_lvt l=21n nfin=4
Ndn1_x dn1 x1 vss vss nmos_lvt l=21n nfin=4

* slice 2
* tn = d xnor next d; PMOS 2 fins, NMOS 1 fin
Ntn2_ap tn2 d2_b d3_t vdd pmos_lvt l=21n nfin=2
Ntn2_an tn2 d2_t d3_t vss nmos_lvt l=21n nfin=1
Ntn2_bp tn2 d2_t d3_b vdd pmos_lvt l=21n nfin=2
Ntn2_bn tn2 d2_b d3_b vss nmos_lvt l=21n nfin=1
* x = d xor e and xn, pass PMOS 2 fins, cross-coupled 1-fin NMOS restore the low
Nx2_d1 x2 d2_b e2_b vdd pmos_lvt l=21n nfin=2
Nx2_d0 x2 d2_t e2_t vdd pmos_lvt l=21n nfin=2
Nxn2_d1 xn2 d2_b e2_t vdd pmos_lvt l=21n nfin=2
Nxn2_d0 xn2 d2_t e2_b vdd pmos_lvt l=21n nfin=2
Nx2_keep x2 xn2 vss vss nmos_lvt l=21n nfin=1
Nxn2_keep xn2 x2 vss vss nmos_lvt l=21n nfin=1
* up = nor(tn, xn), dn = nor(tn, x), 2-fin pull-ups; only one output can be high, so both share the top PMOS
Ns2_p s2 tn2 vdd vdd pmos_lvt l=21n nfin=2
Nup2_p up2 xn2 s2 vdd pmos_lvt l=21n nfin=2
Ndn2_p dn2 x2 s2 vdd pmos_lvt l=21n nfin=2
* 4 fins: fast turn-off into the V/I switch drivers
Nup2_tn up2 tn2 vss vss nmos_lvt l=21n nfin=4
Nup2_xn up2 xn2 vss vss nmos_lvt l=21n nfin=4
Ndn2_tn dn2 tn2 vss vss nmos_lvt l=21n nfin=4
Ndn2_x dn2 x2 vss vss nmos_lvt l=21n nfin=4

* slice 3
* tn = d xnor next d; PMOS 2 fins, NMOS 1 fin
Ntn3_ap tn3 d3_b d0_t vdd pmos_lvt l=21n nfin=2
Ntn3_an tn3 d3_t d0_t vss nmos_lvt l=21n nfin=1
Ntn3_bp tn3 d3_t d0_b vdd pmos_lvt l=21n nfin=2
Ntn3_bn tn3 d3_b d0_b vss nmos_lvt l=21n nfin=1
* x = d xor e and xn, pass PMOS 2 fins, cross-coupled 1-fin NMOS restore the low
Nx3_d1 x3 d3_b e3_b vdd pmos_lvt l=21n nfin=2
Nx3_d0 x3 d3_t e3_t vdd pmos_lvt l=21n nfin=2
Nxn3_d1 xn3 d3_b e3_t vdd pmos_lvt l=21n nfin=2
Nxn3_d0 xn3 d3_t e3_b vdd pmos_lvt l=21n nfin=2
Nx3_keep x3 xn3 vss vss nmos_lvt l=21n nfin=1
Nxn3_keep xn3 x3 vss vss nmos_lvt l=21n nfin=1
* up = nor(tn, xn), dn = nor(tn, x), 2-fin pull-ups; only one output can be high, so both share the top PMOS
Ns3_p s3 tn3 vdd vdd pmos_lvt l=21n nfin=2
Nup3_p up3 xn3 s3 vdd pmos_lvt l=21n nfin=2
Ndn3_p dn3 x3 s3 vdd pmos_lvt l=21n nfin=2
* 4 fins: fast turn-off into the V/I switch drivers
Nup3_tn up3 tn3 vss vss nmos_lvt l=21n nfin=4
Nup3_xn up3 xn3 vss vss nmos_lvt l=21n nfin=4
Ndn3_tn dn3 tn3 vss vss nmos_lvt l=21n nfin=4
Ndn3_x dn3 x3 vss vss nmos_lvt l=21n nfin=4

* wire loads
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_d0_m d0_m vss {0.15f*wire_scale}
Cw_d0_b d0_b vss {0.15f*wire_scale}
Cw_d0_t d0_t vss {0.15f*wire_scale}
Cw_e0_b e0_b vss {0.15f*wire_scale}
Cw_e0_t e0_t vss {0.15f*wire_scale}
Cw_d1_m d1_m vss {0.15f*wire_scale}
Cw_d1_b d1_b vss {0.15f*wire_scale}
Cw_d1_t d1_t vss {0.15f*wire_scale}
Cw_e1_b e1_b vss {0.15f*wire_scale}
Cw_e1_t e1_t vss {0.15f*wire_scale}
Cw_d2_m d2_m vss {0.15f*wire_scale}
Cw_d2_b d2_b vss {0.15f*wire_scale}
Cw_d2_t d2_t vss {0.15f*wire_scale}
Cw_e2_b e2_b vss {0.15f*wire_scale}
Cw_e2_t e2_t vss {0.15f*wire_scale}
Cw_d3_m d3_m vss {0.15f*wire_scale}
Cw_d3_b d3_b vss {0.15f*wire_scale}
Cw_d3_t d3_t vss {0.15f*wire_scale}
Cw_e3_b e3_b vss {0.15f*wire_scale}
Cw_e3_t e3_t vss {0.15f*wire_scale}
Cw_tn0 tn0 vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_xn0 xn0 vss {0.15f*wire_scale}
Cw_s0 s0 vss {0.15f*wire_scale}
Cw_tn1 tn1 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_xn1 xn1 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_tn2 tn2 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_xn2 xn2 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_tn3 tn3 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_xn3 xn3 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
.ends
