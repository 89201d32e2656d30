* sampler input capacitance, clock low and high
Vsampler vdd 0 {vdd}
Vclock clk 0 0
Vplus inp 0 dc {common_mode} ac 1
Vminus inn 0 dc {common_mode}
Xsampler inp inn clk outp outn vdd 0 cdr_sampler
.nodeset v(xsampler.latn)=0 v(xsampler.latp)={vdd}

.control
ac lin 1 $frequency $frequency
let input_cap_low = -imag(i(vplus))/(2*pi*$frequency)
print input_cap_low
alter vclock dc = $supply
ac lin 1 $frequency $frequency
let input_cap_high = -imag(i(vplus))/(2*pi*$frequency)
print input_cap_high
.endc
