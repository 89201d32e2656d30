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

* four phase detector units and the FLL's
Xu0 up0 dn0 vctrl dump pgate ngate vdd vss cdr_vi_unit
Xu1 up1 dn1 vctrl dump pgate ngate vdd vss cdr_vi_unit
Xu2 up2 dn2 vctrl dump pgate ngate vdd vss cdr_vi_unit
Xu3 up3 dn3 vctrl dump pgate ngate vdd vss cdr_vi_unit
Xfll fll_up fll_dn vctrl dump pgate ngate vdd vss cdr_vi_unit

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
Cw_dump dump vss {0.15f*wire_scale}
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

* One 4 uA pump unit
.subckt cdr_vi_unit up dn vctrl dump pgate ngate vdd vss

* drivers, 1 fin: the transmission gate roughly matches the inverter delay
Nupinvn upb up vss vss nmos_lvt l=21n nfin=1
Nupinvp upb up vdd vdd pmos_lvt l=21n nfin=1
Nuptgn upt vdd up vss nmos_lvt l=21n nfin=1
Nuptgp upt vss up vdd pmos_lvt l=21n nfin=1
Ndninvn dnb dn vss vss nmos_lvt l=21n nfin=1
Ndninvp dnb dn vdd vdd pmos_lvt l=21n nfin=1
Ndntgn dnt vdd dn vss nmos_lvt l=21n nfin=1
Ndntgp dnt vss dn vdd pmos_lvt l=21n nfin=1
* source stacks, 4 x 24 fins: weak inversion keeps 4 uA with 0.1 V across
Nps1 p pgate ps3 vdd pmos_lvt l=21n nfin=24
Nps2 ps3 pgate ps2 vdd pmos_lvt l=21n nfin=24
Nps3 ps2 pgate ps1 vdd pmos_lvt l=21n nfin=24
Nps4 ps1 pgate vdd vdd pmos_lvt l=21n nfin=24
Nns1 n ngate ns3 vss nmos_lvt l=21n nfin=24
Nns2 ns3 ngate ns2 vss nmos_lvt l=21n nfin=24
Nns3 ns2 ngate ns1 vss nmos_lvt l=21n nfin=24
Nns4 ns1 ngate vss vss nmos_lvt l=21n nfin=24
* steering switches, 2 fins: drop under 10 mV at 4 uA
Npout vctrl upb p vdd pmos_lvt l=21n nfin=2
Npdump dump upt p vdd pmos_lvt l=21n nfin=2
Nnout vctrl dnt n vss nmos_lvt l=21n nfin=2
Nndump dump dnb n vss nmos_lvt l=21n nfin=2

* wire loads
Cw_upb upb vss {0.15f*wire_scale}
Cw_upt upt vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_dnt dnt vss {0.15f*wire_scale}
Cw_p p vss {0.15f*wire_scale}
Cw_ps3 ps3 vss {0.15f*wire_scale}
Cw_ps2 ps2 vss {0.15f*wire_scale}
Cw_ps1 ps1 vss {0.15f*wire_scale}
Cw_n n vss {0.15f*wire_scale}
Cw_ns3 ns3 vss {0.15f*wire_scale}
Cw_ns2 ns2 vss {0.15f*wire_scale}
Cw_ns1 ns1 vss {0.15f*wire_scale}
.ends cdr_vi_unit
