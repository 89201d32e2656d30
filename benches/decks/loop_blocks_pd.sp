* phase detector on bench sources src_<input>, V/I as load, behind the bias and source parts
.include loop_blocks_driver.sp

Vdd_pd vdd_pd 0 {vdd}
Vdd_vi vdd_vi 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Vfll_up fll_up 0 0
Vfll_dn fll_dn 0 0

Xdrive_d0 src_d0 d0 vdd_drv driver
Xdrive_d1 src_d1 d1 vdd_drv driver
Xdrive_d2 src_d2 d2 vdd_drv driver
Xdrive_d3 src_d3 d3 vdd_drv driver
Xdrive_e0 src_e0 e0 vdd_drv driver
Xdrive_e1 src_e1 e1 vdd_drv driver
Xdrive_e2 src_e2 e2 vdd_drv driver
Xdrive_e3 src_e3 e3 vdd_drv driver
Xdrive_pd_en src_pd_en pd_en vdd_drv driver

* deserialiser input inverters on the data wires
Ndes0n des0 d0 0 0 nmos_lvt l=21n nfin=2
Ndes0p des0 d0 vdd_drv vdd_drv pmos_lvt l=21n nfin=2
Cw_des0 des0 0 {0.15f*wire_scale}
Ndes1n des1 d1 0 0 nmos_lvt l=21n nfin=2
Ndes1p des1 d1 vdd_drv vdd_drv pmos_lvt l=21n nfin=2
Cw_des1 des1 0 {0.15f*wire_scale}
Ndes2n des2 d2 0 0 nmos_lvt l=21n nfin=2
Ndes2p des2 d2 vdd_drv vdd_drv pmos_lvt l=21n nfin=2
Cw_des2 des2 0 {0.15f*wire_scale}
Ndes3n des3 d3 0 0 nmos_lvt l=21n nfin=2
Ndes3p des3 d3 vdd_drv vdd_drv pmos_lvt l=21n nfin=2
Cw_des3 des3 0 {0.15f*wire_scale}

Xpd d0 d1 d2 d3 e0 e1 e2 e3 pd_en up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd_pd 0 cdr_pd
Xvi up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn vctrl nbias pbias vdd_vi 0 cdr_vi
Cw_up0 up0 0 {0.15f*wire_scale}
Cw_up1 up1 0 {0.15f*wire_scale}
Cw_up2 up2 0 {0.15f*wire_scale}
Cw_up3 up3 0 {0.15f*wire_scale}
Cw_dn0 dn0 0 {0.15f*wire_scale}
Cw_dn1 dn1 0 {0.15f*wire_scale}
Cw_dn2 dn2 0 {0.15f*wire_scale}
Cw_dn3 dn3 0 {0.15f*wire_scale}

* At ff the operating point of the gate stacks fails without a shunt on every node;
* 1 GOhm adds about 30 nW to the phase detector's supply.
.options rshunt=1e9
.tran 1p {stop}
.control
run
meas tran q_vectors integ i(Vdd_pd) from=$charge_from to=$charge_to
wrdata {$name}.dat v(d0) v(d1) v(d2) v(d3) v(e0) v(e1) v(e2) v(e3) v(pd_en) v(up0) v(up1) v(up2) v(up3) v(dn0) v(dn1) v(dn2) v(dn3)
let tran_end = time[length(time)-1]
print tran_end
.endc
