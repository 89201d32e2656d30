* clock: bench source through 100 ohm into a clock buffer
Vclock clock_source 0 pulse(0 {vdd} {clock_start} 20p 20p {clock_high} {clock_period})
Rclock clock_source clock_in 100
Xclockbuf clock_in clock_out vbench 0 cdr_clkbuf
