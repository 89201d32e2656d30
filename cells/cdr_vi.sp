* Charge pump: four 4 uA units and one FLL unit, current steering into a buffered dump node
.subckt cdr_vi up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn vctrl nbias pbias vdd vss

* reference inputs
* 1 fin each: 4 uA from the bias diodes, which run at 4 uA a fin
Nref_n pgate nbias vss vss nmos_lvt l=21n nfin=1
Nref_p ngate pbias vdd vdd pmos_lvt l=21n nfin=1

* P reference diode
* 4 x 25 fins: 24/25 of the reference reaches each pump, which centres 4 uA over the output range
Npref1 pgate pgate pref3 vdd pmos_lvt l=21n nfin=25
Npref2 pref3 pgate pref2 vdd pmos_lvt l=21n nfin=25
Npref3 pref2 pgate pref1 vdd pmos_lvt l=21n nfin=25
Npref4 pref1 pgate vdd vdd pmos_lvt l=21n nfin=25

* N reference diode
* 4 x 25 fins: 24/25 of the reference reaches each pump, which centres 4 uA over the output range
Nnref1 ngate ngate nref3 vss nmos_lvt l=21n nfin=25
Nnref2 nref3 ngate nref2 vss nmos_lvt l=21n nfin=25
Nnref3 nref2 ngate nref1 vss nmos_lvt l=21n nfin=25
Nnref4 nref1 ngate vss vss nmos_lvt l=21n nfin=25

* u0 unit
* drivers, 1 fin: the transmission gate roughly matches the inverter delay
Nu0_upinvn u0_upb up0 vss vss nmos_lvt l=21n nfin=1
Nu0_upinvp u0_upb up0 vdd vdd pmos_lvt l=21n nfin=1
Nu0_uptgn u0_upt vdd up0 vss nmos_lvt l=21n nfin=1
Nu0_uptgp u0_upt vss up0 vdd pmos_lvt l=21n nfin=1
Nu0_dninvn u0_dnb dn0 vss vss nmos_lvt l=21n nfin=1
Nu0_dninvp u0_dnb dn0 vdd vdd pmos_lvt l=21n nfin=1
Nu0_dntgn u0_dnt vdd dn0 vss nmos_lvt l=21n nfin=1
Nu0_dntgp u0_dnt vss dn0 vdd pmos_lvt l=21n nfin=1
* source stacks, 4 x 24 fins: weak inversion keeps 4 uA with 0.1 V across
Nu0_ps1 u0_p pgate u0_ps3 vdd pmos_lvt l=21n nfin=24
Nu0_ps2 u0_ps3 pgate u0_ps2 vdd pmos_lvt l=21n nfin=24
Nu0_ps3 u0_ps2 pgate u0_ps1 vdd pmos_lvt l=21n nfin=24
Nu0_ps4 u0_ps1 pgate vdd vdd pmos_lvt l=21n nfin=24
Nu0_ns1 u0_n ngate u0_ns3 vss nmos_lvt l=21n nfin=24
Nu0_ns2 u0_ns3 ngate u0_ns2 vss nmos_lvt l=21n nfin=24
Nu0_ns3 u0_ns2 ngate u0_ns1 vss nmos_lvt l=21n nfin=24
Nu0_ns4 u0_ns1 ngate vss vss nmos_lvt l=21n nfin=24
* steering switches, 2 fins: drop under 10 mV at 4 uA
Nu0_pout vctrl u0_upb u0_p vdd pmos_lvt l=21n nfin=2
Nu0_pdump dump u0_upt u0_p vdd pmos_lvt l=21n nfin=2
Nu0_nout vctrl u0_dnt u0_n vss nmos_lvt l=21n nfin=2
Nu0_ndump dump u0_dnb u0_n vss nmos_lvt l=21n nfin=2

* u1 unit
* drivers, 1 fin: the transmission gate roughly matches the inverter delay
Nu1_upinvn u1_upb up1 vss vss nmos_lvt l=21n nfin=1
Nu1_upinvp u1_upb up1 vdd vdd pmos_lvt l=21n nfin=1
Nu1_uptgn u1_upt vdd up1 vss nmos_lvt l=21n nfin=1
Nu1_uptgp u1_upt vss up1 vdd pmos_lvt l=21n nfin=1
Nu1_dninvn u1_dnb dn1 vss vss nmos_lvt l=21n nfin=1
Nu1_dninvp u1_dnb dn1 vdd vdd pmos_lvt l=21n nfin=1
Nu1_dntgn u1_dnt vdd dn1 vss nmos_lvt l=21n nfin=1
Nu1_dntgp u1_dnt vss dn1 vdd pmos_lvt l=21n nfin=1
* source stacks, 4 x 24 fins: weak inversion keeps 4 uA with 0.1 V across
Nu1_ps1 u1_p pgate u1_ps3 vdd pmos_lvt l=21n nfin=24
Nu1_ps2 u1_ps3 pgate u1_ps2 vdd pmos_lvt l=21n nfin=24
Nu1_ps3 u1_ps2 pgate u1_ps1 vdd pmos_lvt l=21n nfin=24
Nu1_ps4 u1_ps1 pgate vdd vdd pmos_lvt l=21n nfin=24
Nu1_ns1 u1_n ngate u1_ns3 vss nmos_lvt l=21n nfin=24
Nu1_ns2 u1_ns3 ngate u1_ns2 vss nmos_lvt l=21n nfin=24
Nu1_ns3 u1_ns2 ngate u1_ns1 vss nmos_lvt l=21n nfin=24
Nu1_ns4 u1_ns1 ngate vss vss nmos_lvt l=21n nfin=24
* steering switches, 2 fins: drop under 10 mV at 4 uA
Nu1_pout vctrl u1_upb u1_p vdd pmos_lvt l=21n nfin=2
Nu1_pdump dump u1_upt u1_p vdd pmos_lvt l=21n nfin=2
Nu1_nout vctrl u1_dnt u1_n vss nmos_lvt l=21n nfin=2
Nu1_ndump dump u1_dnb u1_n vss nmos_lvt l=21n nfin=2

* u2 unit
* drivers, 1 fin: the transmission gate roughly matches the inverter delay
Nu2_upinvn u2_upb up2 vss vss nmos_lvt l=21n nfin=1
Nu2_upinvp u2_upb up2 vdd vdd pmos_lvt l=21n nfin=1
Nu2_uptgn u2_upt vdd up2 vss nmos_lvt l=21n nfin=1
Nu2_uptgp u2_upt vss up2 vdd pmos_lvt l=21n nfin=1
Nu2_dninvn u2_dnb dn2 vss vss nmos_lvt l=21n nfin=1
Nu2_dninvp u2_dnb dn2 vdd vdd pmos_lvt l=21n nfin=1
Nu2_dntgn u2_dnt vdd dn2 vss nmos_lvt l=21n nfin=1
Nu2_dntgp u2_dnt vss dn2 vdd pmos_lvt l=21n nfin=1
* source stacks, 4 x 24 fins: weak inversion keeps 4 uA with 0.1 V across
Nu2_ps1 u2_p pgate u2_ps3 vdd pmos_lvt l=21n nfin=24
Nu2_ps2 u2_ps3 pgate u2_ps2 vdd pmos_lvt l=21n nfin=24
Nu2_ps3 u2_ps2 pgate u2_ps1 vdd pmos_lvt l=21n nfin=24
Nu2_ps4 u2_ps1 pgate vdd vdd pmos_lvt l=21n nfin=24
Nu2_ns1 u2_n ngate u2_ns3 vss nmos_lvt l=21n nfin=24
Nu2_ns2 u2_ns3 ngate u2_ns2 vss nmos_lvt l=21n nfin=24
Nu2_ns3 u2_ns2 ngate u2_ns1 vss nmos_lvt l=21n nfin=24
Nu2_ns4 u2_ns1 ngate vss vss nmos_lvt l=21n nfin=24
* steering switches, 2 fins: drop under 10 mV at 4 uA
Nu2_pout vctrl u2_upb u2_p vdd pmos_lvt l=21n nfin=2
Nu2_pdump dump u2_upt u2_p vdd pmos_lvt l=21n nfin=2
Nu2_nout vctrl u2_dnt u2_n vss nmos_lvt l=21n nfin=2
Nu2_ndump dump u2_dnb u2_n vss nmos_lvt l=21n nfin=2

* u3 unit
* drivers, 1 fin: the transmission gate roughly matches the inverter delay
Nu3_upinvn u3_upb up3 vss vss nmos_lvt l=21n nfin=1
Nu3_upinvp u3_upb up3 vdd vdd pmos_lvt l=21n nfin=1
Nu3_uptgn u3_upt vdd up3 vss nmos_lvt l=21n nfin=1
Nu3_uptgp u3_upt vss up3 vdd pmos_lvt l=21n nfin=1
Nu3_dninvn u3_dnb dn3 vss vss nmos_lvt l=21n nfin=1
Nu3_dninvp u3_dnb dn3 vdd vdd pmos_lvt l=21n nfin=1
Nu3_dntgn u3_dnt vdd dn3 vss nmos_lvt l=21n nfin=1
Nu3_dntgp u3_dnt vss dn3 vdd pmos_lvt l=21n nfin=1
* source stacks, 4 x 24 fins: weak inversion keeps 4 uA with 0.1 V across
Nu3_ps1 u3_p pgate u3_ps3 vdd pmos_lvt l=21n nfin=24
Nu3_ps2 u3_ps3 pgate u3_ps2 vdd pmos_lvt l=21n nfin=24
Nu3_ps3 u3_ps2 pgate u3_ps1 vdd pmos_lvt l=21n nfin=24
Nu3_ps4 u3_ps1 pgate vdd vdd pmos_lvt l=21n nfin=24
Nu3_ns1 u3_n ngate u3_ns3 vss nmos_lvt l=21n nfin=24
Nu3_ns2 u3_ns3 ngate u3_ns2 vss nmos_lvt l=21n nfin=24
Nu3_ns3 u3_ns2 ngate u3_ns1 vss nmos_lvt l=21n nfin=24
Nu3_ns4 u3_ns1 ngate vss vss nmos_lvt l=21n nfin=24
* steering switches, 2 fins: drop under 10 mV at 4 uA
Nu3_pout vctrl u3_upb u3_p vdd pmos_lvt l=21n nfin=2
Nu3_pdump dump u3_upt u3_p vdd pmos_lvt l=21n nfin=2
Nu3_nout vctrl u3_dnt u3_n vss nmos_lvt l=21n nfin=2
Nu3_ndump dump u3_dnb u3_n vss nmos_lvt l=21n nfin=2

* fll unit
* drivers, 1 fin: the transmission gate roughly matches the inverter delay
Nfll_upinvn fll_upb fll_up vss vss nmos_lvt l=21n nfin=1
Nfll_upinvp fll_upb fll_up vdd vdd pmos_lvt l=21n nfin=1
Nfll_uptgn fll_upt vdd fll_up vss nmos_lvt l=21n nfin=1
Nfll_uptgp fll_upt vss fll_up vdd pmos_lvt l=21n nfin=1
Nfll_dninvn fll_dnb fll_dn vss vss nmos_lvt l=21n nfin=1
Nfll_dninvp fll_dnb fll_dn vdd vdd pmos_lvt l=21n nfin=1
Nfll_dntgn fll_dnt vdd fll_dn vss nmos_lvt l=21n nfin=1
Nfll_dntgp fll_dnt vss fll_dn vdd pmos_lvt l=21n nfin=1
* source stacks, 4 x 24 fins: weak inversion keeps 4 uA with 0.1 V across
Nfll_ps1 fll_p pgate fll_ps3 vdd pmos_lvt l=21n nfin=24
Nfll_ps2 fll_ps3 pgate fll_ps2 vdd pmos_lvt l=21n nfin=24
Nfll_ps3 fll_ps2 pgate fll_ps1 vdd pmos_lvt l=21n nfin=24
Nfll_ps4 fll_ps1 pgate vdd vdd pmos_lvt l=21n nfin=24
Nfll_ns1 fll_n ngate fll_ns3 vss nmos_lvt l=21n nfin=24
Nfll_ns2 fll_ns3 ngate fll_ns2 vss nmos_lvt l=21n nfin=24
Nfll_ns3 fll_ns2 ngate fll_ns1 vss nmos_lvt l=21n nfin=24
Nfll_ns4 fll_ns1 ngate vss vss nmos_lvt l=21n nfin=24
* steering switches, 2 fins: drop under 10 mV at 4 uA
Nfll_pout vctrl fll_upb fll_p vdd pmos_lvt l=21n nfin=2
Nfll_pdump dump fll_upt fll_p vdd pmos_lvt l=21n nfin=2
Nfll_nout vctrl fll_dnt fll_n vss nmos_lvt l=21n nfin=2
Nfll_ndump dump fll_dnb fll_n vss nmos_lvt l=21n nfin=2

* Idle units steer their current into dump, which this buffer holds at vctrl. Source nodes then never
* swing, and an off output switch sees almost no voltage across it. The two halves keep dump
* within 25 mV of vctrl from 0.1 V to vdd - 0.1 V at tt. N input half, for the upper range.
* tail 4 x 48 fins: 8 uA, twice a unit, so the buffer can supply two units
Nbn_tail1 bn_tail ngate bn_t3 vss nmos_lvt l=21n nfin=48
Nbn_tail2 bn_t3 ngate bn_t2 vss nmos_lvt l=21n nfin=48
Nbn_tail3 bn_t2 ngate bn_t1 vss nmos_lvt l=21n nfin=48
Nbn_tail4 bn_t1 ngate vss vss nmos_lvt l=21n nfin=48
* pair 8 fins: weak inversion, small gate-source drop
Nbn_in bn_diode vctrl bn_tail vss nmos_lvt l=21n nfin=8
Nbn_fb dump dump bn_tail vss nmos_lvt l=21n nfin=8
* load, stacks of two 8-fin devices for output resistance
Nbn_ld1 bn_diode bn_diode bn_ls vdd pmos_lvt l=21n nfin=8
Nbn_ld2 bn_ls bn_diode vdd vdd pmos_lvt l=21n nfin=8
Nbn_lo1 dump bn_diode bn_os vdd pmos_lvt l=21n nfin=8
Nbn_lo2 bn_os bn_diode vdd vdd pmos_lvt l=21n nfin=8

* P input half for the lower range
* tail 4 x 48 fins: 8 uA
Nbp_tail1 bp_tail pgate bp_t3 vdd pmos_lvt l=21n nfin=48
Nbp_tail2 bp_t3 pgate bp_t2 vdd pmos_lvt l=21n nfin=48
Nbp_tail3 bp_t2 pgate bp_t1 vdd pmos_lvt l=21n nfin=48
Nbp_tail4 bp_t1 pgate vdd vdd pmos_lvt l=21n nfin=48
* pair 8 fins
Nbp_in bp_diode vctrl bp_tail vdd pmos_lvt l=21n nfin=8
Nbp_fb dump dump bp_tail vdd pmos_lvt l=21n nfin=8
* load, stacks of two 8-fin devices for output resistance
Nbp_ld1 bp_diode bp_diode bp_ls vss nmos_lvt l=21n nfin=8
Nbp_ld2 bp_ls bp_diode vss vss nmos_lvt l=21n nfin=8
Nbp_lo1 dump bp_diode bp_os vss nmos_lvt l=21n nfin=8
Nbp_lo2 bp_os bp_diode vss vss nmos_lvt l=21n nfin=8

* holds dump through 30 ps steps that the buffer is too slow to follow
Cdump dump vss {0.2p*cspread}

* wire loads
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_ngate ngate vss {0.15f*wire_scale}
Cw_pref3 pref3 vss {0.15f*wire_scale}
Cw_pref2 pref2 vss {0.15f*wire_scale}
Cw_pref1 pref1 vss {0.15f*wire_scale}
Cw_nref3 nref3 vss {0.15f*wire_scale}
Cw_nref2 nref2 vss {0.15f*wire_scale}
Cw_nref1 nref1 vss {0.15f*wire_scale}
Cw_u0_upb u0_upb vss {0.15f*wire_scale}
Cw_u0_upt u0_upt vss {0.15f*wire_scale}
Cw_u0_dnb u0_dnb vss {0.15f*wire_scale}
Cw_u0_dnt u0_dnt vss {0.15f*wire_scale}
Cw_u0_p u0_p vss {0.15f*wire_scale}
Cw_u0_ps3 u0_ps3 vss {0.15f*wire_scale}
Cw_u0_ps2 u0_ps2 vss {0.15f*wire_scale}
Cw_u0_ps1 u0_ps1 vss {0.15f*wire_scale}
Cw_u0_n u0_n vss {0.15f*wire_scale}
Cw_u0_ns3 u0_ns3 vss {0.15f*wire_scale}
Cw_u0_ns2 u0_ns2 vss {0.15f*wire_scale}
Cw_u0_ns1 u0_ns1 vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_u1_upb u1_upb vss {0.15f*wire_scale}
Cw_u1_upt u1_upt vss {0.15f*wire_scale}
Cw_u1_dnb u1_dnb vss {0.15f*wire_scale}
Cw_u1_dnt u1_dnt vss {0.15f*wire_scale}
Cw_u1_p u1_p vss {0.15f*wire_scale}
Cw_u1_ps3 u1_ps3 vss {0.15f*wire_scale}
Cw_u1_ps2 u1_ps2 vss {0.15f*wire_scale}
Cw_u1_ps1 u1_ps1 vss {0.15f*wire_scale}
Cw_u1_n u1_n vss {0.15f*wire_scale}
Cw_u1_ns3 u1_ns3 vss {0.15f*wire_scale}
Cw_u1_ns2 u1_ns2 vss {0.15f*wire_scale}
Cw_u1_ns1 u1_ns1 vss {0.15f*wire_scale}
Cw_u2_upb u2_upb vss {0.15f*wire_scale}
Cw_u2_upt u2_upt vss {0.15f*wire_scale}
Cw_u2_dnb u2_dnb vss {0.15f*wire_scale}
Cw_u2_dnt u2_dnt vss {0.15f*wire_scale}
Cw_u2_p u2_p vss {0.15f*wire_scale}
Cw_u2_ps3 u2_ps3 vss {0.15f*wire_scale}
Cw_u2_ps2 u2_ps2 vss {0.15f*wire_scale}
Cw_u2_ps1 u2_ps1 vss {0.15f*wire_scale}
Cw_u2_n u2_n vss {0.15f*wire_scale}
Cw_u2_ns3 u2_ns3 vss {0.15f*wire_scale}
Cw_u2_ns2 u2_ns2 vss {0.15f*wire_scale}
Cw_u2_ns1 u2_ns1 vss {0.15f*wire_scale}
Cw_u3_upb u3_upb vss {0.15f*wire_scale}
Cw_u3_upt u3_upt vss {0.15f*wire_scale}
Cw_u3_dnb u3_dnb vss {0.15f*wire_scale}
Cw_u3_dnt u3_dnt vss {0.15f*wire_scale}
Cw_u3_p u3_p vss {0.15f*wire_scale}
Cw_u3_ps3 u3_ps3 vss {0.15f*wire_scale}
Cw_u3_ps2 u3_ps2 vss {0.15f*wire_scale}
Cw_u3_ps1 u3_ps1 vss {0.15f*wire_scale}
Cw_u3_n u3_n vss {0.15f*wire_scale}
Cw_u3_ns3 u3_ns3 vss {0.15f*wire_scale}
Cw_u3_ns2 u3_ns2 vss {0.15f*wire_scale}
Cw_u3_ns1 u3_ns1 vss {0.15f*wire_scale}
Cw_fll_upb fll_upb vss {0.15f*wire_scale}
Cw_fll_upt fll_upt vss {0.15f*wire_scale}
Cw_fll_dnb fll_dnb vss {0.15f*wire_scale}
Cw_fll_dnt fll_dnt vss {0.15f*wire_scale}
Cw_fll_p fll_p vss {0.15f*wire_scale}
Cw_fll_ps3 fll_ps3 vss {0.15f*wire_scale}
Cw_fll_ps2 fll_ps2 vss {0.15f*wire_scale}
Cw_fll_ps1 fll_ps1 vss {0.15f*wire_scale}
Cw_fll_n fll_n vss {0.15f*wire_scale}
Cw_fll_ns3 fll_ns3 vss {0.15f*wire_scale}
Cw_fll_ns2 fll_ns2 vss {0.15f*wire_scale}
Cw_fll_ns1 fll_ns1 vss {0.15f*wire_scale}
Cw_bn_tail bn_tail vss {0.15f*wire_scale}
Cw_bn_t3 bn_t3 vss {0.15f*wire_scale}
Cw_bn_t2 bn_t2 vss {0.15f*wire_scale}
Cw_bn_t1 bn_t1 vss {0.15f*wire_scale}
Cw_bn_diode bn_diode vss {0.15f*wire_scale}
Cw_bn_ls bn_ls vss {0.15f*wire_scale}
Cw_bn_os bn_os vss {0.15f*wire_scale}
Cw_bp_tail bp_tail vss {0.15f*wire_scale}
Cw_bp_t3 bp_t3 vss {0.15f*wire_scale}
Cw_bp_t2 bp_t2 vss {0.15f*wire_scale}
Cw_bp_t1 bp_t1 vss {0.15f*wire_scale}
Cw_bp_diode bp_diode vss {0.15f*wire_scale}
Cw_bp_ls bp_ls vss {0.15f*wire_scale}
Cw_bp_os bp_os vss {0.15f*wire_scale}
.ends
