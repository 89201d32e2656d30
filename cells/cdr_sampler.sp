* StrongARM sampler with NAND SR latch
.subckt cdr_sampler inp inn clk outp outn vdd vss

* tail
* 6 fins: 20 mV resolved in 45 ps at ss; a larger tail raises the pair's overdrive and the latch's share of the offset
Ntail tail clk vss vss nmos_lvt l=21n nfin=6

* input pair
* 40 fins: 3.4 mV offset sigma for the pair, 4.3 mV with the latch's share at ss (offset sensitivity sweep)
Ninp xn inp tail vss nmos_lvt l=21n nfin=40
* 40 fins: as Ninp
Ninn xp inn tail vss nmos_lvt l=21n nfin=40

* Extra charge on the x nodes holds the latch off for longer, so the input pair
* builds more difference first. It takes the latch's share of the offset from 0.67 to 0.44 at ss.
Cxn xn vss {1f*cspread}
Cxp xp vss {1f*cspread}

* latch, nmos
* 12 fins: 4.3 mV sigma each, referred to the input at 0.44 at ss
Nlatchn latn latp xn vss nmos_lvt l=21n nfin=12
* 12 fins: as Nlatchn
Nlatchp latp latn xp vss nmos_lvt l=21n nfin=12

* latch, pmos
* 3 fins: referred to the input at 0.05 or less
Nloadn latn latp vdd vdd pmos_lvt l=21n nfin=3
* 3 fins: as Nloadn
Nloadp latp latn vdd vdd pmos_lvt l=21n nfin=3

* precharge, both sides of latch and x nodes
* 2 fins: latch nodes back at vdd well within the half cycle at ss
Nprelatn latn clk vdd vdd pmos_lvt l=21n nfin=2
* 2 fins: as Nprelatn
Nprelatp latp clk vdd vdd pmos_lvt l=21n nfin=2
* 2 fins: x nodes back at vdd well within the half cycle at ss
Nprexn xn clk vdd vdd pmos_lvt l=21n nfin=2
* 2 fins: as Nprexn
Nprexp xp clk vdd vdd pmos_lvt l=21n nfin=2

* set side nand, outp = not (latn and outn)
* 3 fins: 5 ps faster at ss than 2 fins (sampler bench)
Nsetpa outp latn vdd vdd pmos_lvt l=21n nfin=3
* 3 fins: as Nsetpa
Nsetpb outp outn vdd vdd pmos_lvt l=21n nfin=3
* 3 fins: as Nsetpa, with the late input next to the output
Nsetna outp outn setmid vss nmos_lvt l=21n nfin=3
* 3 fins: as Nsetna
Nsetnb setmid latn vss vss nmos_lvt l=21n nfin=3

* reset side nand, outn = not (latp and outp)
* 3 fins: as Nsetpa
Nresetpa outn latp vdd vdd pmos_lvt l=21n nfin=3
* 3 fins: as Nsetpa
Nresetpb outn outp vdd vdd pmos_lvt l=21n nfin=3
* 3 fins: as Nsetna
Nresetna outn outp resetmid vss nmos_lvt l=21n nfin=3
* 3 fins: as Nsetna
Nresetnb resetmid latp vss vss nmos_lvt l=21n nfin=3

* wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_latn latn vss {0.15f*wire_scale}
Cw_latp latp vss {0.15f*wire_scale}
Cw_setmid setmid vss {0.15f*wire_scale}
Cw_resetmid resetmid vss {0.15f*wire_scale}
.ends
