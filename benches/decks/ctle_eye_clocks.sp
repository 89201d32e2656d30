* sampler clocks at a quarter of the bit rate, each through 100 ohm
Vclock0 clock0_source 0 PULSE(0 {vdd} {clock_delay0} 10p 10p 115p 250p)
Rclock0 clock0_source clk0 100
Vclock1 clock1_source 0 PULSE(0 {vdd} {clock_delay1} 10p 10p 115p 250p)
Rclock1 clock1_source clk1 100
Vclock2 clock2_source 0 PULSE(0 {vdd} {clock_delay2} 10p 10p 115p 250p)
Rclock2 clock2_source clk2 100
Vclock3 clock3_source 0 PULSE(0 {vdd} {clock_delay3} 10p 10p 115p 250p)
Rclock3 clock3_source clk3 100
Vclock4 clock4_source 0 PULSE(0 {vdd} {clock_delay4} 10p 10p 115p 250p)
Rclock4 clock4_source clk4 100
Vclock5 clock5_source 0 PULSE(0 {vdd} {clock_delay5} 10p 10p 115p 250p)
Rclock5 clock5_source clk5 100
Vclock6 clock6_source 0 PULSE(0 {vdd} {clock_delay6} 10p 10p 115p 250p)
Rclock6 clock6_source clk6 100
Vclock7 clock7_source 0 PULSE(0 {vdd} {clock_delay7} 10p 10p 115p 250p)
Rclock7 clock7_source clk7 100
