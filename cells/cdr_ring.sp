* Four-stage current-starved differential ring with eight bands and a vctrl trim
.subckt cdr_ring vctrl band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nbias vdd vss

* control current: vsg/r reference, nbias share and vctrl trim
* At a fixed current the ring runs about 25 % faster at 105 C than at -40 C. We take three quarters
* of the current from a Vsg/R reference, which falls by about 30 % over that range, and the rest
* from nbias, so that the sum falls by the 19 % that holds the frequency (ring_bands: every band
* within 3.2 % from -40 C to 105 C at vdd/2, at tt, ss and ff).
Rref vdd refgate {20k*rspread}
* 20 fins: far enough below threshold for a Vsg that falls 0.09 V from -40 C to 105 C
Nrefsense refdrain refgate vdd vdd pmos_lvt l=21n nfin=20
* 32 fins: low Vsg, so refdrain stays near 0.1 V at ss and -40 C
Nreffollow nref refdrain refgate vdd pmos_lvt l=21n nfin=32
* reference output diode
Nrefdiode nref nref vss vss nmos_lvt l=21n nfin=4
* copies the output current into refdrain
Nrefmirror refdrain nref vss vss nmos_lvt l=21n nfin=4
* start-up, off once nref reaches nbias: without it the reference stays off at -40 C
Nstart refdrain nbias nref vss nmos_lvt l=21n nfin=1
* 34 fins from nref and 10 from nbias: 146 uA at tt and 25 C, against which the one-fin trim
* devices give +-12 %
Ntrim pt nref vss vss nmos_lvt l=21n nfin=34
Nfixed pt nbias vss vss nmos_lvt l=21n nfin=10
* NMOS adds current above mid-rail and PMOS removes it below, so the slope holds over the range
Nvn pt vctrl vss vss nmos_lvt l=21n nfin=1
Nvp pt vctrl vdd vdd pmos_lvt l=21n nfin=1
Npt pt pt vdd vdd pmos_lvt l=21n nfin=35

* band0 stage, x1.11
* Each band bit scales the current of its own mirror stage, after the trim, so the bands are
* geometric and the trim is the same fraction in every band. The extra fins are a fifth above
* the wanted ratio because the switch and the drain voltages take that much of the increment
* (operating point at every band).
Nb0base na pt vdd vdd pmos_lvt l=21n nfin=14
Nb0extra b0extra pt vdd vdd pmos_lvt l=21n nfin=2
Nb0switch na band0_b b0extra vdd pmos_lvt l=21n nfin=4
Nna na na vss vss nmos_lvt l=21n nfin=14

* band1 stage, x1.24
Nb1base pb na vss vss nmos_lvt l=21n nfin=14
Nb1extra b1extra na vss vss nmos_lvt l=21n nfin=4
Nb1switch pb band1 b1extra vss nmos_lvt l=21n nfin=8
Npb pb pb vdd vdd pmos_lvt l=21n nfin=17

* band2 stage, x1.52
Nb2base ng pb vdd vdd pmos_lvt l=21n nfin=17
Nb2extra b2extra pb vdd vdd pmos_lvt l=21n nfin=10
Nb2switch ng band2_b b2extra vdd pmos_lvt l=21n nfin=20

* band bit inverters for the pmos switches
Nb0invn band0_b band0 vss vss nmos_lvt l=21n nfin=1
Nb0invp band0_b band0 vdd vdd pmos_lvt l=21n nfin=1
Nb2invn band2_b band2 vss vss nmos_lvt l=21n nfin=1
Nb2invp band2_b band2 vdd vdd pmos_lvt l=21n nfin=1

* starving gates
* 24-fin diodes: ring devices run 3 times the diode current, and the bias legs draw half of
* what 48-fin diodes did at the same gate voltages (0.17 mW less at ff)
Nng ng ng vss vss nmos_lvt l=21n nfin=24
Npgmirror pg ng vss vss nmos_lvt l=21n nfin=24
Npg pg pg vdd vdd pmos_lvt l=21n nfin=24

* ph0 main inverter from ph3
* 72-fin starving devices, three quarters of the first ring's 96 with every stage and load
* scaled alike: the same band map for 0.46 mW less at ff (energy budget, ring table at 4.19 GHz)
Nmainh0 mainu0 pg vdd vdd pmos_lvt l=21n nfin=72
* switches as wide as the starving devices: low on-resistance against them
Nmainp0 ph0 ph3 mainu0 vdd pmos_lvt l=21n nfin=72
Nmainn0 ph0 ph3 maind0 vss nmos_lvt l=21n nfin=72
Nmainf0 maind0 ng vss vss nmos_lvt l=21n nfin=72
* ph0 skip inverter from ph2, leading by a stage
* 54 fins, 3/4 of main: with the keeper it outweighs main in a p = n latch
Nskiph0 skipu0 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp0 ph0 ph2 skipu0 vdd pmos_lvt l=21n nfin=54
Nskipn0 ph0 ph2 skipd0 vss nmos_lvt l=21n nfin=54
Nskipf0 skipd0 ng vss vss nmos_lvt l=21n nfin=54
* ph0 keeper from ph4
* half of main, switches three quarters of that
Nkeeph0 keepu0 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp0 ph0 ph4 keepu0 vdd pmos_lvt l=21n nfin=27
Nkeepn0 ph0 ph4 keepd0 vss nmos_lvt l=21n nfin=27
Nkeepf0 keepd0 ng vss vss nmos_lvt l=21n nfin=36
* 140-fin gate load: with the clock buffers' fixed input it puts the band map within 0.05 %
* of the first ring's at tt, ss and ff
Nloadn0 vss ph0 vss vss nmos_lvt l=21n nfin=140
Nloadp0 vdd ph0 vdd vdd pmos_lvt l=21n nfin=140

* ph1, as ph0
Nmainh1 mainu1 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp1 ph1 ph4 mainu1 vdd pmos_lvt l=21n nfin=72
Nmainn1 ph1 ph4 maind1 vss nmos_lvt l=21n nfin=72
Nmainf1 maind1 ng vss vss nmos_lvt l=21n nfin=72
Nskiph1 skipu1 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp1 ph1 ph3 skipu1 vdd pmos_lvt l=21n nfin=54
Nskipn1 ph1 ph3 skipd1 vss nmos_lvt l=21n nfin=54
Nskipf1 skipd1 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph1 keepu1 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp1 ph1 ph5 keepu1 vdd pmos_lvt l=21n nfin=27
Nkeepn1 ph1 ph5 keepd1 vss nmos_lvt l=21n nfin=27
Nkeepf1 keepd1 ng vss vss nmos_lvt l=21n nfin=36
Nloadn1 vss ph1 vss vss nmos_lvt l=21n nfin=140
Nloadp1 vdd ph1 vdd vdd pmos_lvt l=21n nfin=140

* ph2, as ph0
Nmainh2 mainu2 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp2 ph2 ph5 mainu2 vdd pmos_lvt l=21n nfin=72
Nmainn2 ph2 ph5 maind2 vss nmos_lvt l=21n nfin=72
Nmainf2 maind2 ng vss vss nmos_lvt l=21n nfin=72
Nskiph2 skipu2 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp2 ph2 ph4 skipu2 vdd pmos_lvt l=21n nfin=54
Nskipn2 ph2 ph4 skipd2 vss nmos_lvt l=21n nfin=54
Nskipf2 skipd2 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph2 keepu2 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp2 ph2 ph6 keepu2 vdd pmos_lvt l=21n nfin=27
Nkeepn2 ph2 ph6 keepd2 vss nmos_lvt l=21n nfin=27
Nkeepf2 keepd2 ng vss vss nmos_lvt l=21n nfin=36
Nloadn2 vss ph2 vss vss nmos_lvt l=21n nfin=140
Nloadp2 vdd ph2 vdd vdd pmos_lvt l=21n nfin=140

* ph3, as ph0
Nmainh3 mainu3 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp3 ph3 ph6 mainu3 vdd pmos_lvt l=21n nfin=72
Nmainn3 ph3 ph6 maind3 vss nmos_lvt l=21n nfin=72
Nmainf3 maind3 ng vss vss nmos_lvt l=21n nfin=72
Nskiph3 skipu3 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp3 ph3 ph5 skipu3 vdd pmos_lvt l=21n nfin=54
Nskipn3 ph3 ph5 skipd3 vss nmos_lvt l=21n nfin=54
Nskipf3 skipd3 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph3 keepu3 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp3 ph3 ph7 keepu3 vdd pmos_lvt l=21n nfin=27
Nkeepn3 ph3 ph7 keepd3 vss nmos_lvt l=21n nfin=27
Nkeepf3 keepd3 ng vss vss nmos_lvt l=21n nfin=36
Nloadn3 vss ph3 vss vss nmos_lvt l=21n nfin=140
Nloadp3 vdd ph3 vdd vdd pmos_lvt l=21n nfin=140

* ph4, as ph0
Nmainh4 mainu4 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp4 ph4 ph7 mainu4 vdd pmos_lvt l=21n nfin=72
Nmainn4 ph4 ph7 maind4 vss nmos_lvt l=21n nfin=72
Nmainf4 maind4 ng vss vss nmos_lvt l=21n nfin=72
Nskiph4 skipu4 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp4 ph4 ph6 skipu4 vdd pmos_lvt l=21n nfin=54
Nskipn4 ph4 ph6 skipd4 vss nmos_lvt l=21n nfin=54
Nskipf4 skipd4 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph4 keepu4 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp4 ph4 ph0 keepu4 vdd pmos_lvt l=21n nfin=27
Nkeepn4 ph4 ph0 keepd4 vss nmos_lvt l=21n nfin=27
Nkeepf4 keepd4 ng vss vss nmos_lvt l=21n nfin=36
Nloadn4 vss ph4 vss vss nmos_lvt l=21n nfin=140
Nloadp4 vdd ph4 vdd vdd pmos_lvt l=21n nfin=140

* ph5, as ph0
Nmainh5 mainu5 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp5 ph5 ph0 mainu5 vdd pmos_lvt l=21n nfin=72
Nmainn5 ph5 ph0 maind5 vss nmos_lvt l=21n nfin=72
Nmainf5 maind5 ng vss vss nmos_lvt l=21n nfin=72
Nskiph5 skipu5 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp5 ph5 ph7 skipu5 vdd pmos_lvt l=21n nfin=54
Nskipn5 ph5 ph7 skipd5 vss nmos_lvt l=21n nfin=54
Nskipf5 skipd5 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph5 keepu5 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp5 ph5 ph1 keepu5 vdd pmos_lvt l=21n nfin=27
Nkeepn5 ph5 ph1 keepd5 vss nmos_lvt l=21n nfin=27
Nkeepf5 keepd5 ng vss vss nmos_lvt l=21n nfin=36
Nloadn5 vss ph5 vss vss nmos_lvt l=21n nfin=140
Nloadp5 vdd ph5 vdd vdd pmos_lvt l=21n nfin=140

* ph6, as ph0
Nmainh6 mainu6 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp6 ph6 ph1 mainu6 vdd pmos_lvt l=21n nfin=72
Nmainn6 ph6 ph1 maind6 vss nmos_lvt l=21n nfin=72
Nmainf6 maind6 ng vss vss nmos_lvt l=21n nfin=72
Nskiph6 skipu6 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp6 ph6 ph0 skipu6 vdd pmos_lvt l=21n nfin=54
Nskipn6 ph6 ph0 skipd6 vss nmos_lvt l=21n nfin=54
Nskipf6 skipd6 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph6 keepu6 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp6 ph6 ph2 keepu6 vdd pmos_lvt l=21n nfin=27
Nkeepn6 ph6 ph2 keepd6 vss nmos_lvt l=21n nfin=27
Nkeepf6 keepd6 ng vss vss nmos_lvt l=21n nfin=36
Nloadn6 vss ph6 vss vss nmos_lvt l=21n nfin=140
Nloadp6 vdd ph6 vdd vdd pmos_lvt l=21n nfin=140

* ph7, as ph0
Nmainh7 mainu7 pg vdd vdd pmos_lvt l=21n nfin=72
Nmainp7 ph7 ph2 mainu7 vdd pmos_lvt l=21n nfin=72
Nmainn7 ph7 ph2 maind7 vss nmos_lvt l=21n nfin=72
Nmainf7 maind7 ng vss vss nmos_lvt l=21n nfin=72
Nskiph7 skipu7 pg vdd vdd pmos_lvt l=21n nfin=54
Nskipp7 ph7 ph1 skipu7 vdd pmos_lvt l=21n nfin=54
Nskipn7 ph7 ph1 skipd7 vss nmos_lvt l=21n nfin=54
Nskipf7 skipd7 ng vss vss nmos_lvt l=21n nfin=54
Nkeeph7 keepu7 pg vdd vdd pmos_lvt l=21n nfin=36
Nkeepp7 ph7 ph3 keepu7 vdd pmos_lvt l=21n nfin=27
Nkeepn7 ph7 ph3 keepd7 vss nmos_lvt l=21n nfin=27
Nkeepf7 keepd7 ng vss vss nmos_lvt l=21n nfin=36
Nloadn7 vss ph7 vss vss nmos_lvt l=21n nfin=140
Nloadp7 vdd ph7 vdd vdd pmos_lvt l=21n nfin=140

* wire loads
Cw_pt pt vss {0.15f*wire_scale}
Cw_refgate refgate vss {0.15f*wire_scale}
Cw_refdrain refdrain vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_na na vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_b0extra b0extra vss {0.15f*wire_scale}
Cw_b1extra b1extra vss {0.15f*wire_scale}
Cw_b2extra b2extra vss {0.15f*wire_scale}
Cw_band0_b band0_b vss {0.15f*wire_scale}
Cw_band2_b band2_b vss {0.15f*wire_scale}
Cw_pg pg vss {0.15f*wire_scale}
Cw_ng ng vss {0.15f*wire_scale}
Cw_mainu0 mainu0 vss {0.15f*wire_scale}
Cw_maind0 maind0 vss {0.15f*wire_scale}
Cw_skipu0 skipu0 vss {0.15f*wire_scale}
Cw_skipd0 skipd0 vss {0.15f*wire_scale}
Cw_keepu0 keepu0 vss {0.15f*wire_scale}
Cw_keepd0 keepd0 vss {0.15f*wire_scale}
Cw_mainu1 mainu1 vss {0.15f*wire_scale}
Cw_maind1 maind1 vss {0.15f*wire_scale}
Cw_skipu1 skipu1 vss {0.15f*wire_scale}
Cw_skipd1 skipd1 vss {0.15f*wire_scale}
Cw_keepu1 keepu1 vss {0.15f*wire_scale}
Cw_keepd1 keepd1 vss {0.15f*wire_scale}
Cw_mainu2 mainu2 vss {0.15f*wire_scale}
Cw_maind2 maind2 vss {0.15f*wire_scale}
Cw_skipu2 skipu2 vss {0.15f*wire_scale}
Cw_skipd2 skipd2 vss {0.15f*wire_scale}
Cw_keepu2 keepu2 vss {0.15f*wire_scale}
Cw_keepd2 keepd2 vss {0.15f*wire_scale}
Cw_mainu3 mainu3 vss {0.15f*wire_scale}
Cw_maind3 maind3 vss {0.15f*wire_scale}
Cw_skipu3 skipu3 vss {0.15f*wire_scale}
Cw_skipd3 skipd3 vss {0.15f*wire_scale}
Cw_keepu3 keepu3 vss {0.15f*wire_scale}
Cw_keepd3 keepd3 vss {0.15f*wire_scale}
Cw_mainu4 mainu4 vss {0.15f*wire_scale}
Cw_maind4 maind4 vss {0.15f*wire_scale}
Cw_skipu4 skipu4 vss {0.15f*wire_scale}
Cw_skipd4 skipd4 vss {0.15f*wire_scale}
Cw_keepu4 keepu4 vss {0.15f*wire_scale}
Cw_keepd4 keepd4 vss {0.15f*wire_scale}
Cw_mainu5 mainu5 vss {0.15f*wire_scale}
Cw_maind5 maind5 vss {0.15f*wire_scale}
Cw_skipu5 skipu5 vss {0.15f*wire_scale}
Cw_skipd5 skipd5 vss {0.15f*wire_scale}
Cw_keepu5 keepu5 vss {0.15f*wire_scale}
Cw_keepd5 keepd5 vss {0.15f*wire_scale}
Cw_mainu6 mainu6 vss {0.15f*wire_scale}
Cw_maind6 maind6 vss {0.15f*wire_scale}
Cw_skipu6 skipu6 vss {0.15f*wire_scale}
Cw_skipd6 skipd6 vss {0.15f*wire_scale}
Cw_keepu6 keepu6 vss {0.15f*wire_scale}
Cw_keepd6 keepd6 vss {0.15f*wire_scale}
Cw_mainu7 mainu7 vss {0.15f*wire_scale}
Cw_maind7 maind7 vss {0.15f*wire_scale}
Cw_skipu7 skipu7 vss {0.15f*wire_scale}
Cw_skipd7 skipd7 vss {0.15f*wire_scale}
Cw_keepu7 keepu7 vss {0.15f*wire_scale}
Cw_keepd7 keepd7 vss {0.15f*wire_scale}
.ends
