* sampler input from the CTLE, driven by v(drive) differential
* bias and termination
Vbias_supply vbias 0 {vdd}
Ibias vbias ibias 2e-05
Xbias ibias vbench 0 nbias pbias vcm cdr_bias
Xterm padp padn vcm 0 cdr_term

* The module's AC coupling keeps the pads at vcm, so the bench transmitter rides on vcm.
Btxp txp 0 V = v(vcm) + 0.5*v(drive)
Btxn txn 0 V = v(vcm) - 0.5*v(drive)
Rtxp txp padp 50
Rtxn txn padn 50
Cw_padp padp 0 {0.15f*wire_scale}
Cw_padn padn 0 {0.15f*wire_scale}

Xctle padp padn inp inn nbias vbench 0 cdr_ctle
