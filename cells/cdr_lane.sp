* Receive lane: termination to deserialised word
.subckt cdr_lane padp padn ibias band0 band1 band2 fll_up fll_dn pd_en vctrl_rst vctrl q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk1g sig_det vdd vss

* front end
Xbias ibias vdd vss nbias pbias vcm cdr_bias
Xterm padp padn vcm vss cdr_term
Xctle padp padn outp outn nbias vdd vss cdr_ctle
Xsigdet outp outn nbias vdd vss sig_det cdr_sigdet

* ring and clock buffers
Xring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nbias vdd vss cdr_ring
Xclock0 ph0 clk0 vdd vss cdr_clkbuf
Xclock1 ph1 clk1 vdd vss cdr_clkbuf
Xclock2 ph2 clk2 vdd vss cdr_clkbuf
Xclock3 ph3 clk3 vdd vss cdr_clkbuf
Xclock4 ph4 clk4 vdd vss cdr_clkbuf
Xclock5 ph5 clk5 vdd vss cdr_clkbuf
Xclock6 ph6 clk6 vdd vss cdr_clkbuf
Xclock7 ph7 clk7 vdd vss cdr_clkbuf
* Every phase drives a second buffer so that the ring sees equal loads; taps 1 and 5 feed the divider and deserialiser.
Xtap0 ph0 tap0 vdd vss cdr_clkbuf
Xtap1 ph1 tap1 vdd vss cdr_clkbuf
Xtap2 ph2 tap2 vdd vss cdr_clkbuf
Xtap3 ph3 tap3 vdd vss cdr_clkbuf
Xtap4 ph4 tap4 vdd vss cdr_clkbuf
Xtap5 ph5 tap5 vdd vss cdr_clkbuf
Xtap6 ph6 tap6 vdd vss cdr_clkbuf
Xtap7 ph7 tap7 vdd vss cdr_clkbuf

* samplers
Xdata0 outp outn clk0 d0 db0 vdd vss cdr_sampler
Xedge0 outp outn clk1 e0 eb0 vdd vss cdr_sampler
Xdata1 outp outn clk2 d1 db1 vdd vss cdr_sampler
Xedge1 outp outn clk3 e1 eb1 vdd vss cdr_sampler
Xdata2 outp outn clk4 d2 db2 vdd vss cdr_sampler
Xedge2 outp outn clk5 e2 eb2 vdd vss cdr_sampler
Xdata3 outp outn clk6 d3 db3 vdd vss cdr_sampler
Xedge3 outp outn clk7 e3 eb3 vdd vss cdr_sampler

* loop
Xpd d0 d1 d2 d3 e0 e1 e2 e3 pd_en up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss cdr_pd
Xvi up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn vctrl nbias pbias vdd vss cdr_vi
Xfilter vctrl vctrl_rst vdd vss cdr_filter

* divider and deserialiser
Xdiv tap1 c1g0 c1g1 c1g2 c1g3 vdd vss cdr_div
Xdeser d0 d1 d2 d3 tap5 c1g0 c1g1 c1g2 c1g3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk1g vdd vss cdr_deser

* wire loads
Cw_nbias nbias vss {0.15f*wire_scale}
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_vcm vcm vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
* 1 fF: sig_det runs from the front end to the logic's synchroniser
Cw_sig_det sig_det vss {1f*wire_scale}
Cw_ph0 ph0 vss {0.15f*wire_scale}
Cw_ph1 ph1 vss {0.15f*wire_scale}
Cw_ph2 ph2 vss {0.15f*wire_scale}
Cw_ph3 ph3 vss {0.15f*wire_scale}
Cw_ph4 ph4 vss {0.15f*wire_scale}
Cw_ph5 ph5 vss {0.15f*wire_scale}
Cw_ph6 ph6 vss {0.15f*wire_scale}
Cw_ph7 ph7 vss {0.15f*wire_scale}
Cw_clk0 clk0 vss {0.15f*wire_scale}
Cw_clk1 clk1 vss {0.15f*wire_scale}
Cw_clk2 clk2 vss {0.15f*wire_scale}
Cw_clk3 clk3 vss {0.15f*wire_scale}
Cw_clk4 clk4 vss {0.15f*wire_scale}
Cw_clk5 clk5 vss {0.15f*wire_scale}
Cw_clk6 clk6 vss {0.15f*wire_scale}
Cw_clk7 clk7 vss {0.15f*wire_scale}
Cw_tap0 tap0 vss {0.15f*wire_scale}
Cw_tap1 tap1 vss {0.15f*wire_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale}
Cw_tap7 tap7 vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_db0 db0 vss {0.15f*wire_scale}
Cw_db1 db1 vss {0.15f*wire_scale}
Cw_db2 db2 vss {0.15f*wire_scale}
Cw_db3 db3 vss {0.15f*wire_scale}
Cw_e0 e0 vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_e3 e3 vss {0.15f*wire_scale}
Cw_eb0 eb0 vss {0.15f*wire_scale}
Cw_eb1 eb1 vss {0.15f*wire_scale}
Cw_eb2 eb2 vss {0.15f*wire_scale}
Cw_eb3 eb3 vss {0.15f*wire_scale}
Cw_up0 up0 vss {0.15f*wire_scale}
Cw_up1 up1 vss {0.15f*wire_scale}
Cw_up2 up2 vss {0.15f*wire_scale}
Cw_up3 up3 vss {0.15f*wire_scale}
Cw_dn0 dn0 vss {0.15f*wire_scale}
Cw_dn1 dn1 vss {0.15f*wire_scale}
Cw_dn2 dn2 vss {0.15f*wire_scale}
Cw_dn3 dn3 vss {0.15f*wire_scale}
Cw_c1g0 c1g0 vss {0.15f*wire_scale}
Cw_c1g1 c1g1 vss {0.15f*wire_scale}
Cw_c1g2 c1g2 vss {0.15f*wire_scale}
Cw_c1g3 c1g3 vss {0.15f*wire_scale}
.ends cdr_lane
