* sampler inputs held 20 mV apart
Vinp inp_source 0 0.51
Vinn inn_source 0 0.49
Rinp inp_source inp 100
Rinn inn_source inn 100
Cw_inp inp 0 {0.15f*wire_scale}
Cw_inn inn 0 {0.15f*wire_scale}
