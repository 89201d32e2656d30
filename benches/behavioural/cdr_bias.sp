* behavioural bias: vcm only
.subckt cdr_bias ibias vdd vss nbias pbias vcm
Rin ibias vss 10k
Rn nbias vss 1meg
Rp pbias vdd 1meg
Bvcm vcm vss V = 0.65*v(vdd, vss)
.ends cdr_bias
