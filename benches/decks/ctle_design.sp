* CTLE and bias design: operating point, and the AC response of a run's input or output drive
* supplies and bias
Vsupply vdd 0 {vdd}
Vctle_supply vctle 0 {vdd}
Vbias_supply vbias 0 {vdd}
Vsampler_supply vsampler 0 {vdd}
Ibias vdd ibias 20u
Xbias ibias vbias 0 nbias pbias vcm cdr_bias

* input at vcm, and a differential current into the outputs
Vinp inp vcm dc 0 ac {input_ac}
Vinn inn vcm dc 0 ac {input_ac} 180
Xctle inp inn outp outn nbias vctle 0 cdr_ctle
Ioutp 0 outp dc 0 ac {output_ac}
Ioutn 0 outn dc 0 ac {output_ac} 180

* eight samplers, half of them clocked
* The samplers with their clock high sit at their balanced point in the operating point, which
* loads the CTLE like a sampler in evaluation; the other four are in reset.
Xsampler0 outp outn vsampler q0 qb0 vsampler 0 cdr_sampler
Xsampler1 outp outn vsampler q1 qb1 vsampler 0 cdr_sampler
Xsampler2 outp outn vsampler q2 qb2 vsampler 0 cdr_sampler
Xsampler3 outp outn vsampler q3 qb3 vsampler 0 cdr_sampler
Xsampler4 outp outn 0 q4 qb4 vsampler 0 cdr_sampler
Xsampler5 outp outn 0 q5 qb5 vsampler 0 cdr_sampler
Xsampler6 outp outn 0 q6 qb6 vsampler 0 cdr_sampler
Xsampler7 outp outn 0 q7 qb7 vsampler 0 cdr_sampler

* one-to-one copies of the bias mirrors
Vnsense nsense 0 {vdd/2}
Nncopy nsense nbias 0 0 nmos_lvt l=21n nfin=5
Vpsense psense 0 {vdd/2}
Npcopy psense pbias vdd vdd pmos_lvt l=21n nfin=5

* wire loads
Cw_inp inp 0 {0.15f*wire_scale}
Cw_inn inn 0 {0.15f*wire_scale}
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}
Cw_vcm vcm 0 {0.15f*wire_scale}
Cw_nbias nbias 0 {0.15f*wire_scale}
Cw_pbias pbias 0 {0.15f*wire_scale}
.control
op
print v(outp) v(outn) v(vcm) v(xctle.sourcep) v(xctle.tailbias)
print i(vctle_supply) i(vbias_supply) i(vnsense) i(vpsense)
ac dec 40 10meg 100g
wrdata {$name}.dat v(outp)-v(outn)
.endc
