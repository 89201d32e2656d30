* behavioural signal detector: rectified swing, 5 ns average, 60 mV threshold
.subckt cdr_sigdet inp inn nbias vdd vss sd
Brect rect vss V = abs(v(inp, inn))
Raverage rect average 1k
Caverage average vss 5p
Bsd sd vss V = v(vdd, vss) * (v(average, vss) > 0.06 ? 1 : 0)
.ends cdr_sigdet
