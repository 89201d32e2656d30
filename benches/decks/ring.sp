* ring characterisation from p = n

* supplies: ring and clock buffers, samplers, bias
Vring vring 0 {vdd}
Vsampler vsampler 0 {vdd}
Vbench vbench 0 {vdd}

* bias
Ibias vbench ibias 2e-05
Xbias ibias vbench 0 nbias pbias vcm cdr_bias
Cw_nbias nbias 0 {0.15f*wire_scale}

* ring
Xring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nbias vring 0 cdr_ring
Cw_ph0 ph0 0 {0.15f*wire_scale}
Cw_ph1 ph1 0 {0.15f*wire_scale}
Cw_ph2 ph2 0 {0.15f*wire_scale}
Cw_ph3 ph3 0 {0.15f*wire_scale}
Cw_ph4 ph4 0 {0.15f*wire_scale}
Cw_ph5 ph5 0 {0.15f*wire_scale}
Cw_ph6 ph6 0 {0.15f*wire_scale}
Cw_ph7 ph7 0 {0.15f*wire_scale}
.include ring_inputs.sp

* The run starts from p = n with the stages alternately high and low, the DC state of the even
* loop that the skip inverters must break. It also keeps the buffers off their thresholds, where
* the operating point is ill-conditioned.
.ic v(ph0)={vdd} v(ph1)=0 v(ph2)={vdd} v(ph3)=0 v(ph4)={vdd} v(ph5)=0 v(ph6)={vdd} v(ph7)=0

.control
set saved="v(clk0a) v(clk1a) v(clk2a) v(clk3a) v(clk4a) v(clk5a) v(clk6a) v(clk7a) i(vring)"
.endc
.include ring_tail.sp
