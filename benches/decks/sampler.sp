* sampler decision, behind the common, input and clock parts
* sampler under test, clock current through Vclock_pin
Vclock_pin clock_out clk 0
Cw_clock_out clock_out 0 {0.15f*wire_scale}
Cw_clk clk 0 {0.15f*wire_scale}
Cw_inp inp 0 {0.15f*wire_scale}
Cw_inn inn 0 {0.15f*wire_scale}
Xsampler inp inn clk outp outn vdd 0 cdr_sampler

* the other samplers on the same inputs, idle
Xidle1 inp inn 0 idleoutp1 idleoutn1 vbench 0 cdr_sampler
Xidle2 inp inn 0 idleoutp2 idleoutn2 vbench 0 cdr_sampler
Xidle3 inp inn 0 idleoutp3 idleoutn3 vbench 0 cdr_sampler
Xidle4 inp inn 0 idleoutp4 idleoutn4 vbench 0 cdr_sampler
Xidle5 inp inn 0 idleoutp5 idleoutn5 vbench 0 cdr_sampler
Xidle6 inp inn 0 idleoutp6 idleoutn6 vbench 0 cdr_sampler
Xidle7 inp inn 0 idleoutp7 idleoutn7 vbench 0 cdr_sampler

* next stage: a PD gate and a deserialiser latch input on each output
Xloadp1 outp loadp1 vbench 0 bench_inverter n=2 p=2
Xloadp2 outp loadp2 vbench 0 bench_inverter n=2 p=2
Xloadn1 outn loadn1 vbench 0 bench_inverter n=2 p=2
Xloadn2 outn loadn2 vbench 0 bench_inverter n=2 p=2
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}

.tran 0.5p {stop} 0 1p
.control
save time v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) i(vsampler) i(vclock_pin)
run
wrdata {$name}.dat v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd) i(vsampler) i(vclock_pin)
let tran_end = time[length(time)-1]
print tran_end
.endc
