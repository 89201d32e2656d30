* divider and 4:16 deserialiser from ideal ring phases and sampler outputs, into the logic's load
.include deser_inverter.sp

* The supplies ramp up from zero, because at ff (-40 C) ngspice finds no operating point for the
* deserialiser's static flops; each flop powers up in its own state.
Vdeser vdd_deser 0 pwl(0 0 100p {vdd})
Vdiv vdd_div 0 pwl(0 0 100p {vdd})
Vbench vdd 0 pwl(0 0 100p {vdd})

* ring phases and taps; tap 1 clocks the divider and tap 6 re-latches d0 and d1
Vph0 ph0_src 0 pulse(0 {vdd} {delay0} {edge} {edge} {high} {period})
Rph0 ph0_src ph0_in 100
Xtap0 ph0_in tap0 vdd 0 cdr_clkbuf
Xdummy0 tap0 dummy0 vdd 0 bench_inverter fins=2
Cw_dummy0 dummy0 0 {0.15f*wire_scale}
Cw_tap0 tap0 0 {0.15f*wire_scale}
Cw_ph0_in ph0_in 0 {0.15f*wire_scale}
Vph1 ph1_src 0 pulse(0 {vdd} {delay1} {edge} {edge} {high} {period})
Rph1 ph1_src ph1_in 100
Xtap1 ph1_in tap1 vdd 0 cdr_clkbuf
Cw_tap1 tap1 0 {0.15f*wire_scale}
Cw_ph1_in ph1_in 0 {0.15f*wire_scale}
Vph2 ph2_src 0 pulse(0 {vdd} {delay2} {edge} {edge} {high} {period})
Rph2 ph2_src ph2_in 100
Xtap2 ph2_in tap2 vdd 0 cdr_clkbuf
Xdummy2 tap2 dummy2 vdd 0 bench_inverter fins=2
Cw_dummy2 dummy2 0 {0.15f*wire_scale}
Cw_tap2 tap2 0 {0.15f*wire_scale}
Cw_ph2_in ph2_in 0 {0.15f*wire_scale}
Vph3 ph3_src 0 pulse(0 {vdd} {delay3} {edge} {edge} {high} {period})
Rph3 ph3_src ph3_in 100
Xtap3 ph3_in tap3 vdd 0 cdr_clkbuf
Xdummy3 tap3 dummy3 vdd 0 bench_inverter fins=2
Cw_dummy3 dummy3 0 {0.15f*wire_scale}
Cw_tap3 tap3 0 {0.15f*wire_scale}
Cw_ph3_in ph3_in 0 {0.15f*wire_scale}
Vph4 ph4_src 0 pulse(0 {vdd} {delay4} {edge} {edge} {high} {period})
Rph4 ph4_src ph4_in 100
Xtap4 ph4_in tap4 vdd 0 cdr_clkbuf
Xdummy4 tap4 dummy4 vdd 0 bench_inverter fins=2
Cw_dummy4 dummy4 0 {0.15f*wire_scale}
Cw_tap4 tap4 0 {0.15f*wire_scale}
Cw_ph4_in ph4_in 0 {0.15f*wire_scale}
Vph5 ph5_src 0 pulse(0 {vdd} {delay5} {edge} {edge} {high} {period})
Rph5 ph5_src ph5_in 100
Xtap5 ph5_in tap5 vdd 0 cdr_clkbuf
Xdummy5 tap5 dummy5 vdd 0 bench_inverter fins=2
Cw_dummy5 dummy5 0 {0.15f*wire_scale}
Cw_tap5 tap5 0 {0.15f*wire_scale}
Cw_ph5_in ph5_in 0 {0.15f*wire_scale}
Vph6 ph6_src 0 pulse(0 {vdd} {delay6} {edge} {edge} {high} {period})
Rph6 ph6_src ph6_in 100
Xtap6 ph6_in tap6 vdd 0 cdr_clkbuf
Cw_tap6 tap6 0 {0.15f*wire_scale}
Cw_ph6_in ph6_in 0 {0.15f*wire_scale}
Vph7 ph7_src 0 pulse(0 {vdd} {delay7} {edge} {edge} {high} {period})
Rph7 ph7_src ph7_in 100
Xtap7 ph7_in tap7 vdd 0 cdr_clkbuf
Xdummy7 tap7 dummy7 vdd 0 bench_inverter fins=2
Cw_dummy7 dummy7 0 {0.15f*wire_scale}
Cw_tap7 tap7 0 {0.15f*wire_scale}
Cw_ph7_in ph7_in 0 {0.15f*wire_scale}

* sampler outputs, each through a clock buffer so that d(k) changes its delay after ph(2k) rises
* at a sampler's clock pin
Rd0 d0_src d0_in 100
Xdata0 d0_in d0 vdd 0 cdr_clkbuf
Cw_d0_in d0_in 0 {0.15f*wire_scale}
Cw_d0 d0 0 {0.15f*wire_scale}
Rd1 d1_src d1_in 100
Xdata1 d1_in d1 vdd 0 cdr_clkbuf
Cw_d1_in d1_in 0 {0.15f*wire_scale}
Cw_d1 d1 0 {0.15f*wire_scale}
Rd2 d2_src d2_in 100
Xdata2 d2_in d2 vdd 0 cdr_clkbuf
Cw_d2_in d2_in 0 {0.15f*wire_scale}
Cw_d2 d2 0 {0.15f*wire_scale}
Rd3 d3_src d3_in 100
Xdata3 d3_in d3 vdd 0 cdr_clkbuf
Cw_d3_in d3_in 0 {0.15f*wire_scale}
Cw_d3 d3 0 {0.15f*wire_scale}

* divider and deserialiser
Xdiv tap1 c1g0 c1g1 c1g2 c1g3 vdd_div 0 cdr_div
Xdeser d0 d1 d2 d3 tap6 c1g0 c1g1 c1g2 c1g3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk1g vdd_deser 0 cdr_deser
Cw_c1g0 c1g0 0 {0.15f*wire_scale}
Cw_c1g1 c1g1 0 {0.15f*wire_scale}
Cw_c1g2 c1g2 0 {0.15f*wire_scale}
Cw_c1g3 c1g3 0 {0.15f*wire_scale}

* logic inputs as load
Xload0 q0 load0 vdd 0 bench_inverter fins=2
Cw_q0 q0 0 {0.15f*wire_scale}
Cw_load0 load0 0 {0.15f*wire_scale}
Xload1 q1 load1 vdd 0 bench_inverter fins=2
Cw_q1 q1 0 {0.15f*wire_scale}
Cw_load1 load1 0 {0.15f*wire_scale}
Xload2 q2 load2 vdd 0 bench_inverter fins=2
Cw_q2 q2 0 {0.15f*wire_scale}
Cw_load2 load2 0 {0.15f*wire_scale}
Xload3 q3 load3 vdd 0 bench_inverter fins=2
Cw_q3 q3 0 {0.15f*wire_scale}
Cw_load3 load3 0 {0.15f*wire_scale}
Xload4 q4 load4 vdd 0 bench_inverter fins=2
Cw_q4 q4 0 {0.15f*wire_scale}
Cw_load4 load4 0 {0.15f*wire_scale}
Xload5 q5 load5 vdd 0 bench_inverter fins=2
Cw_q5 q5 0 {0.15f*wire_scale}
Cw_load5 load5 0 {0.15f*wire_scale}
Xload6 q6 load6 vdd 0 bench_inverter fins=2
Cw_q6 q6 0 {0.15f*wire_scale}
Cw_load6 load6 0 {0.15f*wire_scale}
Xload7 q7 load7 vdd 0 bench_inverter fins=2
Cw_q7 q7 0 {0.15f*wire_scale}
Cw_load7 load7 0 {0.15f*wire_scale}
Xload8 q8 load8 vdd 0 bench_inverter fins=2
Cw_q8 q8 0 {0.15f*wire_scale}
Cw_load8 load8 0 {0.15f*wire_scale}
Xload9 q9 load9 vdd 0 bench_inverter fins=2
Cw_q9 q9 0 {0.15f*wire_scale}
Cw_load9 load9 0 {0.15f*wire_scale}
Xload10 q10 load10 vdd 0 bench_inverter fins=2
Cw_q10 q10 0 {0.15f*wire_scale}
Cw_load10 load10 0 {0.15f*wire_scale}
Xload11 q11 load11 vdd 0 bench_inverter fins=2
Cw_q11 q11 0 {0.15f*wire_scale}
Cw_load11 load11 0 {0.15f*wire_scale}
Xload12 q12 load12 vdd 0 bench_inverter fins=2
Cw_q12 q12 0 {0.15f*wire_scale}
Cw_load12 load12 0 {0.15f*wire_scale}
Xload13 q13 load13 vdd 0 bench_inverter fins=2
Cw_q13 q13 0 {0.15f*wire_scale}
Cw_load13 load13 0 {0.15f*wire_scale}
Xload14 q14 load14 vdd 0 bench_inverter fins=2
Cw_q14 q14 0 {0.15f*wire_scale}
Cw_load14 load14 0 {0.15f*wire_scale}
Xload15 q15 load15 vdd 0 bench_inverter fins=2
Cw_q15 q15 0 {0.15f*wire_scale}
Cw_load15 load15 0 {0.15f*wire_scale}
Xclockload clk1g clockload vdd 0 bench_inverter fins=4
Cw_clk1g clk1g 0 {0.15f*wire_scale}
Cw_clockload clockload 0 {0.15f*wire_scale}

.tran 1p {stop} 0 1p
.control
run
meas tran deser_current avg i(Vdeser) from={$warm} to={$stop}
meas tran div_current avg i(Vdiv) from={$warm} to={$stop}
wrdata {$name}.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(clk1g) v(c1g0)
let tran_end = time[length(time)-1]
print tran_end
.endc
