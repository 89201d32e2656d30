* bias from cdr_bias with the bench's 20 uA
Ibias vdd_bias ibias 20u
Xbias ibias vdd_bias 0 nbias pbias vcm cdr_bias
Vdd_bias vdd_bias 0 {vdd}
Cw_nbias nbias 0 {0.15f*wire_scale}
Cw_pbias pbias 0 {0.15f*wire_scale}
