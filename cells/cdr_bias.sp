* Bias mirrors and the termination common mode
.subckt cdr_bias ibias vdd vss nbias pbias vcm

* bench current in
* 5 fins: 4 uA a fin, so one fin copies a V/I unit
Nin ibias ibias vss vss nmos_lvt l=21n nfin=5

* pmos diode
* 5 fins: copies Nin one to one
Ncopy pbias ibias vss vss nmos_lvt l=21n nfin=5
* 5 fins: 4 uA a fin
Npdiode pbias pbias vdd vdd pmos_lvt l=21n nfin=5

* nmos diode
* 5 fins: copies Npdiode one to one
Npcopy nbias pbias vdd vdd pmos_lvt l=21n nfin=5
* 5 fins: 4 uA a fin
Nndiode nbias nbias vss vss nmos_lvt l=21n nfin=5

* vcm divider, 0.65 vdd, decoupled in cdr_term
* 7k over 13k: 35 uA, which keeps the block within 0.1 mW
Rtop vdd vcm {7k*rspread}
Rbottom vcm vss {13k*rspread}
.ends
