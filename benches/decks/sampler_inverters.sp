* clock: bench source through two inverters
Vclock clock_source 0 pulse(0 {vdd} {clock_start} 20p 20p {clock_high} {clock_period})
Rclock clock_source clock_in 50
Xclock1 clock_in clock_mid vbench 0 bench_inverter n=3 p=4
Xclock2 clock_mid clock_out vbench 0 bench_inverter n=1 p=2
Cw_clock_mid clock_mid 0 {0.15f*wire_scale}
