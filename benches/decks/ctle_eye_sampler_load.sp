* held samplers and their loads as a capacitance on each CTLE output
* A measured charge, not a drawn capacitor, so it takes no cspread.
Csamplers_outp outp 0 {sampler_farads}
Csamplers_outn outn 0 {sampler_farads}

* wire loads
Cw_padp padp 0 {0.15f*wire_scale}
Cw_padn padn 0 {0.15f*wire_scale}
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}
Cw_vcm vcm 0 {0.15f*wire_scale}
Cw_nbias nbias 0 {0.15f*wire_scale}
Cw_pbias pbias 0 {0.15f*wire_scale}
