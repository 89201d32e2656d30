* signal detector and sampler input capacitance, each leg driven at 8 GHz
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input

Vsupply vdd 0 {vdd}
Vbias_supply vbias 0 {vdd}
Bbias vbias ibias I = 2e-05 * (1 - exp(-(v(vbias) - v(ibias)) / 0.025))
Xbias ibias vdd 0 nbias pbias vcm cdr_bias
Vdetectorp detectorp 0 dc 0.525 ac 0.5
Vdetectorn detectorn 0 dc 0.525 ac 0.5 180
Vsamplerp samplerp 0 dc 0.525 ac 0.5
Vsamplern samplern 0 dc 0.525 ac 0.5 180
Xsigdet detectorp detectorn nbias vdd 0 sd cdr_sigdet_input
Xsd_load sd sd_load vdd 0 logic_input
* sampler in precharge
Vclock clock 0 0
Xsampler samplerp samplern clock q qb vdd 0 cdr_sampler
Cw_nbias nbias 0 {0.15f*wire_scale}
Cw_pbias pbias 0 {0.15f*wire_scale}
Cw_vcm vcm 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
* sd's route to the logic's synchroniser, and the synchroniser's next stage
Croute_sd sd 0 {1f*wire_scale}
Cnext_sd sd_load 0 1f
.options rshunt=1e9
.ac lin 1 8e+09 8e+09
.control
run
let detector_cap = imag(-i(Vdetectorp)) / (2 * pi * 8e+09 * 0.5)
let sampler_cap = imag(-i(Vsamplerp)) / (2 * pi * 8e+09 * 0.5)
print detector_cap sampler_cap
.endc
