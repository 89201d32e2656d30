* samplers on a held input, for clock_phases.sp
Vinp inp_source 0 0.51
Vinn inn_source 0 0.49
Rinp inp_source inp {100*rspread}
Rinn inn_source inn {100*rspread}
Xsampler0 inp inn clk0 out0 outb0 vdd 0 phases_sampler0
Xsampler1 inp inn clk1 out1 outb1 vdd 0 phases_sampler1
Xsampler2 inp inn clk2 out2 outb2 vdd 0 phases_sampler2
Xsampler3 inp inn clk3 out3 outb3 vdd 0 phases_sampler3
Xsampler4 inp inn clk4 out4 outb4 vdd 0 phases_sampler4
Xsampler5 inp inn clk5 out5 outb5 vdd 0 phases_sampler5
Xsampler6 inp inn clk6 out6 outb6 vdd 0 phases_sampler6
Xsampler7 inp inn clk7 out7 outb7 vdd 0 phases_sampler7
Cw_inp inp 0 {0.15f*wire_scale}
Cw_inn inn 0 {0.15f*wire_scale}
Cw_out0 out0 0 {0.15f*wire_scale}
Cw_outb0 outb0 0 {0.15f*wire_scale}
Cw_out1 out1 0 {0.15f*wire_scale}
Cw_outb1 outb1 0 {0.15f*wire_scale}
Cw_out2 out2 0 {0.15f*wire_scale}
Cw_outb2 outb2 0 {0.15f*wire_scale}
Cw_out3 out3 0 {0.15f*wire_scale}
Cw_outb3 outb3 0 {0.15f*wire_scale}
Cw_out4 out4 0 {0.15f*wire_scale}
Cw_outb4 outb4 0 {0.15f*wire_scale}
Cw_out5 out5 0 {0.15f*wire_scale}
Cw_outb5 outb5 0 {0.15f*wire_scale}
Cw_out6 out6 0 {0.15f*wire_scale}
Cw_outb6 outb6 0 {0.15f*wire_scale}
Cw_out7 out7 0 {0.15f*wire_scale}
Cw_outb7 outb7 0 {0.15f*wire_scale}
