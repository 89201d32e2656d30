* whole lane from the bench transmitter to the deserialised word
.include ../../cells/cdr_lane.sp

* supplies and bias
Vsupply vdd 0 {vdd}
Vbias_supply vbias 0 {vdd}
Ibias vbias ibias 2e-05

* band and FLL pumps held by the bench; pd_en released once the ring runs
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}
Vpd_en pd_en 0 pwl(0 0 {release_begin} 0 {release_end} {vdd})
Vfll_up fll_up 0 0
Vfll_dn fll_dn 0 0
Vrst vctrl_rst 0 0

Cw_padp padp 0 {0.15f*wire_scale}
Cw_padn padn 0 {0.15f*wire_scale}

Xlane padp padn ibias band0 band1 band2 fll_up fll_dn pd_en vctrl_rst vctrl q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk1g sig_det vdd 0 cdr_lane

* logic inputs as load
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input
Xload0 q0 qb0 vdd 0 logic_input
Xload1 q1 qb1 vdd 0 logic_input
Xload2 q2 qb2 vdd 0 logic_input
Xload3 q3 qb3 vdd 0 logic_input
Xload4 q4 qb4 vdd 0 logic_input
Xload5 q5 qb5 vdd 0 logic_input
Xload6 q6 qb6 vdd 0 logic_input
Xload7 q7 qb7 vdd 0 logic_input
Xload8 q8 qb8 vdd 0 logic_input
Xload9 q9 qb9 vdd 0 logic_input
Xload10 q10 qb10 vdd 0 logic_input
Xload11 q11 qb11 vdd 0 logic_input
Xload12 q12 qb12 vdd 0 logic_input
Xload13 q13 qb13 vdd 0 logic_input
Xload14 q14 qb14 vdd 0 logic_input
Xload15 q15 qb15 vdd 0 logic_input
Xload_sig_det sig_det sig_det_b vdd 0 logic_input
Cnext_sig_det sig_det_b 0 1f

* vctrl starts equal to vcap, with no proportional step on the resistor
.ic v(vctrl)={vcap} v(xlane.xfilter.vcap)={vcap}

* The signal detector's hysteresis is a latch, and the operating point fails at some corners
* until its output stage is held in the state of a silent input, as in the sigdet bench.
.ic v(xlane.xsigdet.y)={vdd} v(xlane.xsigdet.present)=0 v(xlane.xsigdet.sdb)={vdd} v(sig_det)=0

* The operating point at ff (-40 C) does not converge without a shunt on every node. At 1 GOhm
* it draws under 0.4 nA from vctrl, a few microvolts over the run.
.options rshunt=1e9

* Steps above 1 ps end in "timestep too small" (doc/failures/lane-step-above-1ps.md).
.options klu
.tran 0.5p {stop} 0 1p

* no node table in the log, and one time column in the data
.options noinit
.control
set wr_singlescale
save v(xlane.outp) v(xlane.outn) v(xlane.clk0) v(xlane.clk2) v(xlane.clk4) v(xlane.clk6) v(clk1g) v(vctrl) v(sig_det) i(vsupply) i(vbias_supply) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
wrdata {$name}.dat v(xlane.outp) v(xlane.outn) v(xlane.clk0) v(xlane.clk2) v(xlane.clk4) v(xlane.clk6) v(clk1g) v(vctrl) v(sig_det) i(vsupply) i(vbias_supply) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let tran_end = time[length(time)-1]
print tran_end
.endc
