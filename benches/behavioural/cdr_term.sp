* behavioural termination
.subckt cdr_term padp padn vcm vss
Rp padp vcm 50
Rn padn vcm 50
.ends cdr_term
