* one sampler at a balanced input, behind the sampler bench's common and clock buffer parts
Vinput input 0 0
Xsampler input input clock_out outp outn vdd 0 cdr_sampler
Xloadp outp loadp vbench 0 bench_inverter n=2 p=2
Xloadn outn loadn vbench 0 bench_inverter n=2 p=2
Cw_clock_out clock_out 0 {0.15f*wire_scale}
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}

.tran 0.25p {stop} 0 0.5p
.control
* At a balanced input the latch's fall rests on rounding noise: with the level from a .param,
* whose last digit rounds apart from the element line's, the window moved by 0.3 %. So we set
* it as the element line would read it.
alter Vinput dc = $common_mode
run
wrdata {$name}.dat v(clock_out) v(xsampler.latp) v(xsampler.latn)
let tran_end = time[length(time)-1]
print tran_end
.endc
