* divider alone from one tap, with the deserialiser's input inverters as load
.include deser_inverter.sp

Vdiv vdd_div 0 {vdd}
Vbench vdd 0 {vdd}
Vph ph_src 0 pulse(0 {vdd} {delay} {edge} {edge} {high} {period})
Rph ph_src ph_in 100
Xtap ph_in tap vdd 0 cdr_clkbuf
Xdiv tap c1g0 c1g1 c1g2 c1g3 vdd_div 0 cdr_div
Cw_ph_in ph_in 0 {0.15f*wire_scale}
Cw_tap tap 0 {0.15f*wire_scale}

* inverters of the deserialiser and the word clock's load
Xload0 c1g0 load0 vdd 0 bench_inverter fins=2
Cw_c1g0 c1g0 0 {0.15f*wire_scale}
Cw_load0 load0 0 {0.15f*wire_scale}
Xload1 c1g1 load1 vdd 0 bench_inverter fins=2
Cw_c1g1 c1g1 0 {0.15f*wire_scale}
Cw_load1 load1 0 {0.15f*wire_scale}
Xload2 c1g2 load2 vdd 0 bench_inverter fins=2
Cw_c1g2 c1g2 0 {0.15f*wire_scale}
Cw_load2 load2 0 {0.15f*wire_scale}
Xload3 c1g3 load3 vdd 0 bench_inverter fins=2
Cw_c1g3 c1g3 0 {0.15f*wire_scale}
Cw_load3 load3 0 {0.15f*wire_scale}
Xwordload c1g1 wordload vdd 0 bench_inverter fins=2
Cw_wordload wordload 0 {0.15f*wire_scale}

.tran 1p {stop} 0 1p
.control
run
meas tran div_current avg i(Vdiv) from={$warm} to={$stop}
wrdata {$name}.txt v(c1g0) v(c1g1) v(c1g2) v(c1g3)
let tran_end = time[length(time)-1]
print tran_end
.endc
