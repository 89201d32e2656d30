* bias without cdr_bias: one diode each way at 4 uA a fin, as cdr_bias is specified
Vdd_bias vdd_bias 0 {vdd}
Ibias vdd_bias nbias 20u
Nbias_n nbias nbias 0 0 nmos_lvt l=21n nfin=5
Ibias_p pbias 0 20u
Nbias_p pbias pbias vdd_bias vdd_bias pmos_lvt l=21n nfin=5
