* clock phases of the loaded ring at one band and vctrl

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 2e-05
Xbias ibias vdd 0 nbias pbias vcm cdr_bias

* band
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}

* ring, clock and tap buffers
Xring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nbias vdd 0 phases_ring
Xclock0 ph0 clk0 vdd 0 phases_clock0
Xtap0 ph0 tap0 vdd 0 phases_tap0
Xclock1 ph1 clk1 vdd 0 phases_clock1
Xtap1 ph1 tap1 vdd 0 phases_tap1
Xclock2 ph2 clk2 vdd 0 phases_clock2
Xtap2 ph2 tap2 vdd 0 phases_tap2
Xclock3 ph3 clk3 vdd 0 phases_clock3
Xtap3 ph3 tap3 vdd 0 phases_tap3
Xclock4 ph4 clk4 vdd 0 phases_clock4
Xtap4 ph4 tap4 vdd 0 phases_tap4
Xclock5 ph5 clk5 vdd 0 phases_clock5
Xtap5 ph5 tap5 vdd 0 phases_tap5
Xclock6 ph6 clk6 vdd 0 phases_clock6
Xtap6 ph6 tap6 vdd 0 phases_tap6
Xclock7 ph7 clk7 vdd 0 phases_clock7
Xtap7 ph7 tap7 vdd 0 phases_tap7

* wire loads
Cw_nbias nbias 0 {0.15f*wire_scale}
Cw_ph0 ph0 0 {0.15f*wire_scale}
Cw_clk0 clk0 0 {0.15f*wire_scale}
Cw_tap0 tap0 0 {0.15f*wire_scale}
Cw_ph1 ph1 0 {0.15f*wire_scale}
Cw_clk1 clk1 0 {0.15f*wire_scale}
Cw_tap1 tap1 0 {0.15f*wire_scale}
Cw_ph2 ph2 0 {0.15f*wire_scale}
Cw_clk2 clk2 0 {0.15f*wire_scale}
Cw_tap2 tap2 0 {0.15f*wire_scale}
Cw_ph3 ph3 0 {0.15f*wire_scale}
Cw_clk3 clk3 0 {0.15f*wire_scale}
Cw_tap3 tap3 0 {0.15f*wire_scale}
Cw_ph4 ph4 0 {0.15f*wire_scale}
Cw_clk4 clk4 0 {0.15f*wire_scale}
Cw_tap4 tap4 0 {0.15f*wire_scale}
Cw_ph5 ph5 0 {0.15f*wire_scale}
Cw_clk5 clk5 0 {0.15f*wire_scale}
Cw_tap5 tap5 0 {0.15f*wire_scale}
Cw_ph6 ph6 0 {0.15f*wire_scale}
Cw_clk6 clk6 0 {0.15f*wire_scale}
Cw_tap6 tap6 0 {0.15f*wire_scale}
Cw_ph7 ph7 0 {0.15f*wire_scale}
Cw_clk7 clk7 0 {0.15f*wire_scale}
Cw_tap7 tap7 0 {0.15f*wire_scale}

* travelling wave, ph0 just risen
.ic v(ph0)={vdd} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph7)={vdd}

.control
set saved="v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)"
.endc
.include ring_tail.sp
