* CTLE kickback: a steady 10 mV input and eight samplers clocked a phase apart
* supplies and bias
Vsupply vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias ibias vdd 0 nbias pbias vcm cdr_bias

* steady input
Vinp inp vcm 10m
Vinn inn vcm 0
Xctle inp inn outp outn nbias vdd 0 cdr_ctle

* clocked samplers
Vclock0 source0 0 PULSE(0 {vdd} {clock_delay0} 10p 10p 115p 250p)
Rclock0 source0 clk0 100
Xsampler0 outp outn clk0 q0 qb0 vdd 0 cdr_sampler
Vclock1 source1 0 PULSE(0 {vdd} {clock_delay1} 10p 10p 115p 250p)
Rclock1 source1 clk1 100
Xsampler1 outp outn clk1 q1 qb1 vdd 0 cdr_sampler
Vclock2 source2 0 PULSE(0 {vdd} {clock_delay2} 10p 10p 115p 250p)
Rclock2 source2 clk2 100
Xsampler2 outp outn clk2 q2 qb2 vdd 0 cdr_sampler
Vclock3 source3 0 PULSE(0 {vdd} {clock_delay3} 10p 10p 115p 250p)
Rclock3 source3 clk3 100
Xsampler3 outp outn clk3 q3 qb3 vdd 0 cdr_sampler
Vclock4 source4 0 PULSE(0 {vdd} {clock_delay4} 10p 10p 115p 250p)
Rclock4 source4 clk4 100
Xsampler4 outp outn clk4 q4 qb4 vdd 0 cdr_sampler
Vclock5 source5 0 PULSE(0 {vdd} {clock_delay5} 10p 10p 115p 250p)
Rclock5 source5 clk5 100
Xsampler5 outp outn clk5 q5 qb5 vdd 0 cdr_sampler
Vclock6 source6 0 PULSE(0 {vdd} {clock_delay6} 10p 10p 115p 250p)
Rclock6 source6 clk6 100
Xsampler6 outp outn clk6 q6 qb6 vdd 0 cdr_sampler
Vclock7 source7 0 PULSE(0 {vdd} {clock_delay7} 10p 10p 115p 250p)
Rclock7 source7 clk7 100
Xsampler7 outp outn clk7 q7 qb7 vdd 0 cdr_sampler

* wire loads
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}
Cw_vcm vcm 0 {0.15f*wire_scale}
.tran 0.25p {stop} 0 0.5p
.control
run
wrdata {$name}.dat v(outp) v(outn)
let tran_end = time[length(time)-1]
print tran_end
.endc
