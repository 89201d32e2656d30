* Receiver termination, 100 ohm differential to vcm
.subckt cdr_term padp padn vcm vss

* legs
* 50 ohm each: 100 ohm differential, matched to the channel
Rp padp vcm {50*rspread}
Rn padn vcm {50*rspread}

* vcm decoupling
* 2 pF: ten times a pad's capacitance, so common-mode steps at the pads barely move vcm
Cvcm vcm vss {2p*cspread}
.ends
