* logic input, for the deserialiser decks
.subckt bench_inverter in out vdd vss fins=2
Nn out in vss vss nmos_lvt l=21n nfin={fins}
Np out in vdd vdd pmos_lvt l=21n nfin={fins}
.ends
