* two 2-fin inverters, about a sampler latch's drive, from a bench source to a pin
.subckt driver source pin supply
Nfirst_n mid source 0 0 nmos_lvt l=21n nfin=2
Nfirst_p mid source supply supply pmos_lvt l=21n nfin=2
Nsecond_n pin mid 0 0 nmos_lvt l=21n nfin=2
Nsecond_p pin mid supply supply pmos_lvt l=21n nfin=2
Cw_mid mid 0 {0.15f*wire_scale}
Cw_pin pin 0 {0.15f*wire_scale}
.ends driver
