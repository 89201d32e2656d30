* charge per edge of loads behind clock buffers
Vring vring 0 {vdd}
Vsampler vsampler 0 {vdd}
Vclock clock 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
.include ring_inputs.sp
.include ring_tail.sp
