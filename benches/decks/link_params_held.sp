* the eight held samplers of the CTLE eye, with their loads and wires, on the drive part's
* triangle through the 0 V probes Vprobep and Vproben
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input
Vsupply vdd 0 {vdd}

Vclock0 clk0 0 0
Xsampler0 outp outn clk0 q0 qb0 vdd 0 cdr_sampler
Xload0 q0 loadq0 vdd 0 logic_input
Xloadb0 qb0 loadqb0 vdd 0 logic_input
Cw_clk0 clk0 0 {0.15f*wire_scale}
Cw_q0 q0 0 {0.15f*wire_scale}
Cw_qb0 qb0 0 {0.15f*wire_scale}
Vclock1 clk1 0 0
Xsampler1 outp outn clk1 q1 qb1 vdd 0 cdr_sampler
Xload1 q1 loadq1 vdd 0 logic_input
Xloadb1 qb1 loadqb1 vdd 0 logic_input
Cw_clk1 clk1 0 {0.15f*wire_scale}
Cw_q1 q1 0 {0.15f*wire_scale}
Cw_qb1 qb1 0 {0.15f*wire_scale}
Vclock2 clk2 0 0
Xsampler2 outp outn clk2 q2 qb2 vdd 0 cdr_sampler
Xload2 q2 loadq2 vdd 0 logic_input
Xloadb2 qb2 loadqb2 vdd 0 logic_input
Cw_clk2 clk2 0 {0.15f*wire_scale}
Cw_q2 q2 0 {0.15f*wire_scale}
Cw_qb2 qb2 0 {0.15f*wire_scale}
Vclock3 clk3 0 0
Xsampler3 outp outn clk3 q3 qb3 vdd 0 cdr_sampler
Xload3 q3 loadq3 vdd 0 logic_input
Xloadb3 qb3 loadqb3 vdd 0 logic_input
Cw_clk3 clk3 0 {0.15f*wire_scale}
Cw_q3 q3 0 {0.15f*wire_scale}
Cw_qb3 qb3 0 {0.15f*wire_scale}
Vclock4 clk4 0 0
Xsampler4 outp outn clk4 q4 qb4 vdd 0 cdr_sampler
Xload4 q4 loadq4 vdd 0 logic_input
Xloadb4 qb4 loadqb4 vdd 0 logic_input
Cw_clk4 clk4 0 {0.15f*wire_scale}
Cw_q4 q4 0 {0.15f*wire_scale}
Cw_qb4 qb4 0 {0.15f*wire_scale}
Vclock5 clk5 0 0
Xsampler5 outp outn clk5 q5 qb5 vdd 0 cdr_sampler
Xload5 q5 loadq5 vdd 0 logic_input
Xloadb5 qb5 loadqb5 vdd 0 logic_input
Cw_clk5 clk5 0 {0.15f*wire_scale}
Cw_q5 q5 0 {0.15f*wire_scale}
Cw_qb5 qb5 0 {0.15f*wire_scale}
Vclock6 clk6 0 0
Xsampler6 outp outn clk6 q6 qb6 vdd 0 cdr_sampler
Xload6 q6 loadq6 vdd 0 logic_input
Xloadb6 qb6 loadqb6 vdd 0 logic_input
Cw_clk6 clk6 0 {0.15f*wire_scale}
Cw_q6 q6 0 {0.15f*wire_scale}
Cw_qb6 qb6 0 {0.15f*wire_scale}
Vclock7 clk7 0 0
Xsampler7 outp outn clk7 q7 qb7 vdd 0 cdr_sampler
Xload7 q7 loadq7 vdd 0 logic_input
Xloadb7 qb7 loadqb7 vdd 0 logic_input
Cw_clk7 clk7 0 {0.15f*wire_scale}
Cw_q7 q7 0 {0.15f*wire_scale}
Cw_qb7 qb7 0 {0.15f*wire_scale}

.tran 0.5p {stop} 0 1p
.control
run
wrdata {$name}.dat i(vprobep) i(vproben)
let tran_end = time[length(time)-1]
print tran_end
.endc
