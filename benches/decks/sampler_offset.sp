* Sampler offset search on one die, started from a supply ramp

.subckt bench_inverter a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=21n nfin={n}
Np y a vdd vdd pmos_lvt l=21n nfin={p}
.ends bench_inverter

* supplies, ramped from zero
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbench vbench 0 pwl(0 0 {ramp} {vdd})

* clock: held low until the supply has settled, then through two inverters sized as the clock buffer
Vclock clock_source 0 pulse(0 {vdd} {clock_delay} 20p 20p {period/2 - 20p} {period})
Rclock clock_source clock_in 100
Xclock1 clock_in clock_mid vbench 0 bench_inverter n=4 p=6
Xclock2 clock_mid clk vbench 0 bench_inverter n=6 p=8
Cw_clock_mid clock_mid 0 {0.15f*wire_scale}
Cw_clk clk 0 {0.15f*wire_scale}

* Binary search in one transient: after each decision a gated current moves the
* input level against the decision by the step of that cycle.
* The step changes between gate windows and halves for each of the 11 decisions.
.param step_change = {search_start + 0.2*period}
Vstep step 0 pwl(0 0 {step_change} 0
+ {step_change + 1p} {first_step} {step_change + period} {first_step}
+ {step_change + period + 1p} {first_step/2} {step_change + 2*period} {first_step/2}
+ {step_change + 2*period + 1p} {first_step/4} {step_change + 3*period} {first_step/4}
+ {step_change + 3*period + 1p} {first_step/8} {step_change + 4*period} {first_step/8}
+ {step_change + 4*period + 1p} {first_step/16} {step_change + 5*period} {first_step/16}
+ {step_change + 5*period + 1p} {first_step/32} {step_change + 6*period} {first_step/32}
+ {step_change + 6*period + 1p} {first_step/64} {step_change + 7*period} {first_step/64}
+ {step_change + 7*period + 1p} {first_step/128} {step_change + 8*period} {first_step/128}
+ {step_change + 8*period + 1p} {first_step/256} {step_change + 9*period} {first_step/256}
+ {step_change + 9*period + 1p} {first_step/512} {step_change + 10*period} {first_step/512}
+ {step_change + 10*period + 1p} {first_step/1024})
Vgate gate 0 pulse(0 1 {first_edge + gate_start*period} 5p 5p {gate_width*period} {period})

* Take the gate's area as a parameter: a brace expression in a B source loses its grouping.
* Scale the decision by the full supply, not v(vdd), which is zero at the start.
.param gate_area = {gate_width*period + 5p}
Bsearch 0 level I = -v(step)*v(gate)*(v(outp)-v(outn))/{vdd}*1p/{gate_area}
Csearch level 0 1p
Rsearch level 0 1e12

* input: a common mode that follows the supply, plus level, through the source resistance
Bplus plus 0 V = {common_mode}*v(vdd)/{vdd} + 0.5*v(level)
Bminus minus 0 V = {common_mode}*v(vdd)/{vdd} - 0.5*v(level)
Rplus plus inp {source_resistance*rspread}
Rminus minus inn {source_resistance*rspread}
Cw_inp inp 0 {0.15f*wire_scale}
Cw_inn inn 0 {0.15f*wire_scale}

Xsampler inp inn clk outp outn vdd 0 cdr_sampler_die

* next stage
Xloadp outp loadp vbench 0 bench_inverter n=2 p=2
Xloadn outn loadn vbench 0 bench_inverter n=2 p=2
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}

* The operating point has every supply at zero, so the die powers up in its own state.
.tran 0.5p {stop} 0 1p

.control
save time v(clk) v(outp) v(outn) v(level) v(vdd)
run
wrdata {$name}.data v(clk) v(outp) v(outn) v(level) v(vdd)
let tran_end = time[length(time)-1]
print tran_end
.endc
