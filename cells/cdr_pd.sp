* Alexander phase detector, transition gated, static CMOS
.subckt cdr_pd d0 d1 d2 d3 e0 e1 e2 e3 pd_en up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* input buffers
* 2 fins: the sampler shares the pin with the deserialiser, and each buffer feeds four gates
Nd0_inv1n d0_b d0 vss vss nmos_lvt l=21n nfin=2
Nd0_inv1p d0_b d0 vdd vdd pmos_lvt l=21n nfin=2
Nd0_inv2n d0_t d0_b vss vss nmos_lvt l=21n nfin=2
Nd0_inv2p d0_t d0_b vdd vdd pmos_lvt l=21n nfin=2
Nd1_inv1n d1_b d1 vss vss nmos_lvt l=21n nfin=2
Nd1_inv1p d1_b d1 vdd vdd pmos_lvt l=21n nfin=2
Nd1_inv2n d1_t d1_b vss vss nmos_lvt l=21n nfin=2
Nd1_inv2p d1_t d1_b vdd vdd pmos_lvt l=21n nfin=2
Nd2_inv1n d2_b d2 vss vss nmos_lvt l=21n nfin=2
Nd2_inv1p d2_b d2 vdd vdd pmos_lvt l=21n nfin=2
Nd2_inv2n d2_t d2_b vss vss nmos_lvt l=21n nfin=2
Nd2_inv2p d2_t d2_b vdd vdd pmos_lvt l=21n nfin=2
Nd3_inv1n d3_b d3 vss vss nmos_lvt l=21n nfin=2
Nd3_inv1p d3_b d3 vdd vdd pmos_lvt l=21n nfin=2
Nd3_inv2n d3_t d3_b vss vss nmos_lvt l=21n nfin=2
Nd3_inv2p d3_t d3_b vdd vdd pmos_lvt l=21n nfin=2
Ne0_inv1n e0_b e0 vss vss nmos_lvt l=21n nfin=2
Ne0_inv1p e0_b e0 vdd vdd pmos_lvt l=21n nfin=2
Ne0_inv2n e0_t e0_b vss vss nmos_lvt l=21n nfin=2
Ne0_inv2p e0_t e0_b vdd vdd pmos_lvt l=21n nfin=2
Ne1_inv1n e1_b e1 vss vss nmos_lvt l=21n nfin=2
Ne1_inv1p e1_b e1 vdd vdd pmos_lvt l=21n nfin=2
Ne1_inv2n e1_t e1_b vss vss nmos_lvt l=21n nfin=2
Ne1_inv2p e1_t e1_b vdd vdd pmos_lvt l=21n nfin=2
Ne2_inv1n e2_b e2 vss vss nmos_lvt l=21n nfin=2
Ne2_inv1p e2_b e2 vdd vdd pmos_lvt l=21n nfin=2
Ne2_inv2n e2_t e2_b vss vss nmos_lvt l=21n nfin=2
Ne2_inv2p e2_t e2_b vdd vdd pmos_lvt l=21n nfin=2
Ne3_inv1n e3_b e3 vss vss nmos_lvt l=21n nfin=2
Ne3_inv1p e3_b e3 vdd vdd pmos_lvt l=21n nfin=2
Ne3_inv2n e3_t e3_b vss vss nmos_lvt l=21n nfin=2
Ne3_inv2p e3_t e3_b vdd vdd pmos_lvt l=21n nfin=2
Npd_en_inv1n pd_en_b pd_en vss vss nmos_lvt l=21n nfin=2
Npd_en_inv1p pd_en_b pd_en vdd vdd pmos_lvt l=21n nfin=2
Npd_en_inv2n pd_en_t pd_en_b vss vss nmos_lvt l=21n nfin=2
Npd_en_inv2p pd_en_t pd_en_b vdd vdd pmos_lvt l=21n nfin=2

* slice 0
* x = d xor e, y = e xor next d, each with its complement, 1 fin
Nx0_n0a x0 d0_t x0_n0 vss nmos_lvt l=21n nfin=1
Nx0_n0b x0_n0 e0_t vss vss nmos_lvt l=21n nfin=1
Nx0_n1a x0 d0_b x0_n1 vss nmos_lvt l=21n nfin=1
Nx0_n1b x0_n1 e0_b vss vss nmos_lvt l=21n nfin=1
Nx0_p0a x0 d0_b x0_p0 vdd pmos_lvt l=21n nfin=1
Nx0_p0b x0_p0 e0_t vdd vdd pmos_lvt l=21n nfin=1
Nx0_p1a x0 d0_t x0_p1 vdd pmos_lvt l=21n nfin=1
Nx0_p1b x0_p1 e0_b vdd vdd pmos_lvt l=21n nfin=1
Nxn0_n0a xn0 d0_t xn0_n0 vss nmos_lvt l=21n nfin=1
Nxn0_n0b xn0_n0 e0_b vss vss nmos_lvt l=21n nfin=1
Nxn0_n1a xn0 d0_b xn0_n1 vss nmos_lvt l=21n nfin=1
Nxn0_n1b xn0_n1 e0_t vss vss nmos_lvt l=21n nfin=1
Nxn0_p0a xn0 d0_t xn0_p0 vdd pmos_lvt l=21n nfin=1
Nxn0_p0b xn0_p0 e0_t vdd vdd pmos_lvt l=21n nfin=1
Nxn0_p1a xn0 d0_b xn0_p1 vdd pmos_lvt l=21n nfin=1
Nxn0_p1b xn0_p1 e0_b vdd vdd pmos_lvt l=21n nfin=1
Ny0_n0a y0 e0_t y0_n0 vss nmos_lvt l=21n nfin=1
Ny0_n0b y0_n0 d1_t vss vss nmos_lvt l=21n nfin=1
Ny0_n1a y0 e0_b y0_n1 vss nmos_lvt l=21n nfin=1
Ny0_n1b y0_n1 d1_b vss vss nmos_lvt l=21n nfin=1
Ny0_p0a y0 e0_b y0_p0 vdd pmos_lvt l=21n nfin=1
Ny0_p0b y0_p0 d1_t vdd vdd pmos_lvt l=21n nfin=1
Ny0_p1a y0 e0_t y0_p1 vdd pmos_lvt l=21n nfin=1
Ny0_p1b y0_p1 d1_b vdd vdd pmos_lvt l=21n nfin=1
Nyn0_n0a yn0 e0_t yn0_n0 vss nmos_lvt l=21n nfin=1
Nyn0_n0b yn0_n0 d1_b vss vss nmos_lvt l=21n nfin=1
Nyn0_n1a yn0 e0_b yn0_n1 vss nmos_lvt l=21n nfin=1
Nyn0_n1b yn0_n1 d1_t vss vss nmos_lvt l=21n nfin=1
Nyn0_p0a yn0 e0_t yn0_p0 vdd pmos_lvt l=21n nfin=1
Nyn0_p0b yn0_p0 d1_t vdd vdd pmos_lvt l=21n nfin=1
Nyn0_p1a yn0 e0_b yn0_p1 vdd pmos_lvt l=21n nfin=1
Nyn0_p1b yn0_p1 d1_b vdd vdd pmos_lvt l=21n nfin=1
* up = x and not y, dn = y and not x; 2-fin stacks of three
Nup0_nand_n0 up0_b pd_en_t up0_nand_m0 vss nmos_lvt l=21n nfin=2
Nup0_nand_n1 up0_nand_m0 x0 up0_nand_m1 vss nmos_lvt l=21n nfin=2
Nup0_nand_n2 up0_nand_m1 yn0 vss vss nmos_lvt l=21n nfin=2
Nup0_nand_p0 up0_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Nup0_nand_p1 up0_b x0 vdd vdd pmos_lvt l=21n nfin=1
Nup0_nand_p2 up0_b yn0 vdd vdd pmos_lvt l=21n nfin=1
Ndn0_nand_n0 dn0_b pd_en_t dn0_nand_m0 vss nmos_lvt l=21n nfin=2
Ndn0_nand_n1 dn0_nand_m0 y0 dn0_nand_m1 vss nmos_lvt l=21n nfin=2
Ndn0_nand_n2 dn0_nand_m1 xn0 vss vss nmos_lvt l=21n nfin=2
Ndn0_nand_p0 dn0_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Ndn0_nand_p1 dn0_b y0 vdd vdd pmos_lvt l=21n nfin=1
Ndn0_nand_p2 dn0_b xn0 vdd vdd pmos_lvt l=21n nfin=1
* output 2 fins: drives a V/I unit's inverter and gate pair
Nup0_outn up0 up0_b vss vss nmos_lvt l=21n nfin=2
Nup0_outp up0 up0_b vdd vdd pmos_lvt l=21n nfin=2
Ndn0_outn dn0 dn0_b vss vss nmos_lvt l=21n nfin=2
Ndn0_outp dn0 dn0_b vdd vdd pmos_lvt l=21n nfin=2

* slice 1
* x = d xor e, y = e xor next d, each with its complement, 1 fin
Nx1_n0a x1 d1_t x1_n0 vss nmos_lvt l=21n nfin=1
Nx1_n0b x1_n0 e1_t vss vss nmos_lvt l=21n nfin=1
Nx1_n1a x1 d1_b x1_n1 vss nmos_lvt l=21n nfin=1
Nx1_n1b x1_n1 e1_b vss vss nmos_lvt l=21n nfin=1
Nx1_p0a x1 d1_b x1_p0 vdd pmos_lvt l=21n nfin=1
Nx1_p0b x1_p0 e1_t vdd vdd pmos_lvt l=21n nfin=1
Nx1_p1a x1 d1_t x1_p1 vdd pmos_lvt l=21n nfin=1
Nx1_p1b x1_p1 e1_b vdd vdd pmos_lvt l=21n nfin=1
Nxn1_n0a xn1 d1_t xn1_n0 vss nmos_lvt l=21n nfin=1
Nxn1_n0b xn1_n0 e1_b vss vss nmos_lvt l=21n nfin=1
Nxn1_n1a xn1 d1_b xn1_n1 vss nmos_lvt l=21n nfin=1
Nxn1_n1b xn1_n1 e1_t vss vss nmos_lvt l=21n nfin=1
Nxn1_p0a xn1 d1_t xn1_p0 vdd pmos_lvt l=21n nfin=1
Nxn1_p0b xn1_p0 e1_t vdd vdd pmos_lvt l=21n nfin=1
Nxn1_p1a xn1 d1_b xn1_p1 vdd pmos_lvt l=21n nfin=1
Nxn1_p1b xn1_p1 e1_b vdd vdd pmos_lvt l=21n nfin=1
Ny1_n0a y1 e1_t y1_n0 vss nmos_lvt l=21n nfin=1
Ny1_n0b y1_n0 d2_t vss vss nmos_lvt l=21n nfin=1
Ny1_n1a y1 e1_b y1_n1 vss nmos_lvt l=21n nfin=1
Ny1_n1b y1_n1 d2_b vss vss nmos_lvt l=21n nfin=1
Ny1_p0a y1 e1_b y1_p0 vdd pmos_lvt l=21n nfin=1
Ny1_p0b y1_p0 d2_t vdd vdd pmos_lvt l=21n nfin=1
Ny1_p1a y1 e1_t y1_p1 vdd pmos_lvt l=21n nfin=1
Ny1_p1b y1_p1 d2_b vdd vdd pmos_lvt l=21n nfin=1
Nyn1_n0a yn1 e1_t yn1_n0 vss nmos_lvt l=21n nfin=1
Nyn1_n0b yn1_n0 d2_b vss vss nmos_lvt l=21n nfin=1
Nyn1_n1a yn1 e1_b yn1_n1 vss nmos_lvt l=21n nfin=1
Nyn1_n1b yn1_n1 d2_t vss vss nmos_lvt l=21n nfin=1
Nyn1_p0a yn1 e1_t yn1_p0 vdd pmos_lvt l=21n nfin=1
Nyn1_p0b yn1_p0 d2_t vdd vdd pmos_lvt l=21n nfin=1
Nyn1_p1a yn1 e1_b yn1_p1 vdd pmos_lvt l=21n nfin=1
Nyn1_p1b yn1_p1 d2_b vdd vdd pmos_lvt l=21n nfin=1
* up = x and not y, dn = y and not x; 2-fin stacks of three
Nup1_nand_n0 up1_b pd_en_t up1_nand_m0 vss nmos_lvt l=21n nfin=2
Nup1_nand_n1 up1_nand_m0 x1 up1_nand_m1 vss nmos_lvt l=21n nfin=2
Nup1_nand_n2 up1_nand_m1 yn1 vss vss nmos_lvt l=21n nfin=2
Nup1_nand_p0 up1_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Nup1_nand_p1 up1_b x1 vdd vdd pmos_lvt l=21n nfin=1
Nup1_nand_p2 up1_b yn1 vdd vdd pmos_lvt l=21n nfin=1
Ndn1_nand_n0 dn1_b pd_en_t dn1_nand_m0 vss nmos_lvt l=21n nfin=2
Ndn1_nand_n1 dn1_nand_m0 y1 dn1_nand_m1 vss nmos_lvt l=21n nfin=2
Ndn1_nand_n2 dn1_nand_m1 xn1 vss vss nmos_lvt l=21n nfin=2
Ndn1_nand_p0 dn1_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Ndn1_nand_p1 dn1_b y1 vdd vdd pmos_lvt l=21n nfin=1
Ndn1_nand_p2 dn1_b xn1 vdd vdd pmos_lvt l=21n nfin=1
* output 2 fins: drives a V/I unit's inverter and gate pair
Nup1_outn up1 up1_b vss vss nmos_lvt l=21n nfin=2
Nup1_outp up1 up1_b vdd vdd pmos_lvt l=21n nfin=2
Ndn1_outn dn1 dn1_b vss vss nmos_lvt l=21n nfin=2
Ndn1_outp dn1 dn1_b vdd vdd pmos_lvt l=21n nfin=2

* slice 2
* x = d xor e, y = e xor next d, each with its complement, 1 fin
Nx2_n0a x2 d2_t x2_n0 vss nmos_lvt l=21n nfin=1
Nx2_n0b x2_n0 e2_t vss vss nmos_lvt l=21n nfin=1
Nx2_n1a x2 d2_b x2_n1 vss nmos_lvt l=21n nfin=1
Nx2_n1b x2_n1 e2_b vss vss nmos_lvt l=21n nfin=1
Nx2_p0a x2 d2_b x2_p0 vdd pmos_lvt l=21n nfin=1
Nx2_p0b x2_p0 e2_t vdd vdd pmos_lvt l=21n nfin=1
Nx2_p1a x2 d2_t x2_p1 vdd pmos_lvt l=21n nfin=1
Nx2_p1b x2_p1 e2_b vdd vdd pmos_lvt l=21n nfin=1
Nxn2_n0a xn2 d2_t xn2_n0 vss nmos_lvt l=21n nfin=1
Nxn2_n0b xn2_n0 e2_b vss vss nmos_lvt l=21n nfin=1
Nxn2_n1a xn2 d2_b xn2_n1 vss nmos_lvt l=21n nfin=1
Nxn2_n1b xn2_n1 e2_t vss vss nmos_lvt l=21n nfin=1
Nxn2_p0a xn2 d2_t xn2_p0 vdd pmos_lvt l=21n nfin=1
Nxn2_p0b xn2_p0 e2_t vdd vdd pmos_lvt l=21n nfin=1
Nxn2_p1a xn2 d2_b xn2_p1 vdd pmos_lvt l=21n nfin=1
Nxn2_p1b xn2_p1 e2_b vdd vdd pmos_lvt l=21n nfin=1
Ny2_n0a y2 e2_t y2_n0 vss nmos_lvt l=21n nfin=1
Ny2_n0b y2_n0 d3_t vss vss nmos_lvt l=21n nfin=1
Ny2_n1a y2 e2_b y2_n1 vss nmos_lvt l=21n nfin=1
Ny2_n1b y2_n1 d3_b vss vss nmos_lvt l=21n nfin=1
Ny2_p0a y2 e2_b y2_p0 vdd pmos_lvt l=21n nfin=1
Ny2_p0b y2_p0 d3_t vdd vdd pmos_lvt l=21n nfin=1
Ny2_p1a y2 e2_t y2_p1 vdd pmos_lvt l=21n nfin=1
Ny2_p1b y2_p1 d3_b vdd vdd pmos_lvt l=21n nfin=1
Nyn2_n0a yn2 e2_t yn2_n0 vss nmos_lvt l=21n nfin=1
Nyn2_n0b yn2_n0 d3_b vss vss nmos_lvt l=21n nfin=1
Nyn2_n1a yn2 e2_b yn2_n1 vss nmos_lvt l=21n nfin=1
Nyn2_n1b yn2_n1 d3_t vss vss nmos_lvt l=21n nfin=1
Nyn2_p0a yn2 e2_t yn2_p0 vdd pmos_lvt l=21n nfin=1
Nyn2_p0b yn2_p0 d3_t vdd vdd pmos_lvt l=21n nfin=1
Nyn2_p1a yn2 e2_b yn2_p1 vdd pmos_lvt l=21n nfin=1
Nyn2_p1b yn2_p1 d3_b vdd vdd pmos_lvt l=21n nfin=1
* up = x and not y, dn = y and not x; 2-fin stacks of three
Nup2_nand_n0 up2_b pd_en_t up2_nand_m0 vss nmos_lvt l=21n nfin=2
Nup2_nand_n1 up2_nand_m0 x2 up2_nand_m1 vss nmos_lvt l=21n nfin=2
Nup2_nand_n2 up2_nand_m1 yn2 vss vss nmos_lvt l=21n nfin=2
Nup2_nand_p0 up2_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Nup2_nand_p1 up2_b x2 vdd vdd pmos_lvt l=21n nfin=1
Nup2_nand_p2 up2_b yn2 vdd vdd pmos_lvt l=21n nfin=1
Ndn2_nand_n0 dn2_b pd_en_t dn2_nand_m0 vss nmos_lvt l=21n nfin=2
Ndn2_nand_n1 dn2_nand_m0 y2 dn2_nand_m1 vss nmos_lvt l=21n nfin=2
Ndn2_nand_n2 dn2_nand_m1 xn2 vss vss nmos_lvt l=21n nfin=2
Ndn2_nand_p0 dn2_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Ndn2_nand_p1 dn2_b y2 vdd vdd pmos_lvt l=21n nfin=1
Ndn2_nand_p2 dn2_b xn2 vdd vdd pmos_lvt l=21n nfin=1
* output 2 fins: drives a V/I unit's inverter and gate pair
Nup2_outn up2 up2_b vss vss nmos_lvt l=21n nfin=2
Nup2_outp up2 up2_b vdd vdd pmos_lvt l=21n nfin=2
Ndn2_outn dn2 dn2_b vss vss nmos_lvt l=21n nfin=2
Ndn2_outp dn2 dn2_b vdd vdd pmos_lvt l=21n nfin=2

* slice 3
* x = d xor e, y = e xor next d, each with its complement, 1 fin
Nx3_n0a x3 d3_t x3_n0 vss nmos_lvt l=21n nfin=1
Nx3_n0b x3_n0 e3_t vss vss nmos_lvt l=21n nfin=1
Nx3_n1a x3 d3_b x3_n1 vss nmos_lvt l=21n nfin=1
Nx3_n1b x3_n1 e3_b vss vss nmos_lvt l=21n nfin=1
Nx3_p0a x3 d3_b x3_p0 vdd pmos_lvt l=21n nfin=1
Nx3_p0b x3_p0 e3_t vdd vdd pmos_lvt l=21n nfin=1
Nx3_p1a x3 d3_t x3_p1 vdd pmos_lvt l=21n nfin=1
Nx3_p1b x3_p1 e3_b vdd vdd pmos_lvt l=21n nfin=1
Nxn3_n0a xn3 d3_t xn3_n0 vss nmos_lvt l=21n nfin=1
Nxn3_n0b xn3_n0 e3_b vss vss nmos_lvt l=21n nfin=1
Nxn3_n1a xn3 d3_b xn3_n1 vss nmos_lvt l=21n nfin=1
Nxn3_n1b xn3_n1 e3_t vss vss nmos_lvt l=21n nfin=1
Nxn3_p0a xn3 d3_t xn3_p0 vdd pmos_lvt l=21n nfin=1
Nxn3_p0b xn3_p0 e3_t vdd vdd pmos_lvt l=21n nfin=1
Nxn3_p1a xn3 d3_b xn3_p1 vdd pmos_lvt l=21n nfin=1
Nxn3_p1b xn3_p1 e3_b vdd vdd pmos_lvt l=21n nfin=1
Ny3_n0a y3 e3_t y3_n0 vss nmos_lvt l=21n nfin=1
Ny3_n0b y3_n0 d0_t vss vss nmos_lvt l=21n nfin=1
Ny3_n1a y3 e3_b y3_n1 vss nmos_lvt l=21n nfin=1
Ny3_n1b y3_n1 d0_b vss vss nmos_lvt l=21n nfin=1
Ny3_p0a y3 e3_b y3_p0 vdd pmos_lvt l=21n nfin=1
Ny3_p0b y3_p0 d0_t vdd vdd pmos_lvt l=21n nfin=1
Ny3_p1a y3 e3_t y3_p1 vdd pmos_lvt l=21n nfin=1
Ny3_p1b y3_p1 d0_b vdd vdd pmos_lvt l=21n nfin=1
Nyn3_n0a yn3 e3_t yn3_n0 vss nmos_lvt l=21n nfin=1
Nyn3_n0b yn3_n0 d0_b vss vss nmos_lvt l=21n nfin=1
Nyn3_n1a yn3 e3_b yn3_n1 vss nmos_lvt l=21n nfin=1
Nyn3_n1b yn3_n1 d0_t vss vss nmos_lvt l=21n nfin=1
Nyn3_p0a yn3 e3_t yn3_p0 vdd pmos_lvt l=21n nfin=1
Nyn3_p0b yn3_p0 d0_t vdd vdd pmos_lvt l=21n nfin=1
Nyn3_p1a yn3 e3_b yn3_p1 vdd pmos_lvt l=21n nfin=1
Nyn3_p1b yn3_p1 d0_b vdd vdd pmos_lvt l=21n nfin=1
* up = x and not y, dn = y and not x; 2-fin stacks of three
Nup3_nand_n0 up3_b pd_en_t up3_nand_m0 vss nmos_lvt l=21n nfin=2
Nup3_nand_n1 up3_nand_m0 x3 up3_nand_m1 vss nmos_lvt l=21n nfin=2
Nup3_nand_n2 up3_nand_m1 yn3 vss vss nmos_lvt l=21n nfin=2
Nup3_nand_p0 up3_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Nup3_nand_p1 up3_b x3 vdd vdd pmos_lvt l=21n nfin=1
Nup3_nand_p2 up3_b yn3 vdd vdd pmos_lvt l=21n nfin=1
Ndn3_nand_n0 dn3_b pd_en_t dn3_nand_m0 vss nmos_lvt l=21n nfin=2
Ndn3_nand_n1 dn3_nand_m0 y3 dn3_nand_m1 vss nmos_lvt l=21n nfin=2
Ndn3_nand_n2 dn3_nand_m1 xn3 vss vss nmos_lvt l=21n nfin=2
Ndn3_nand_p0 dn3_b pd_en_t vdd vdd pmos_lvt l=21n nfin=1
Ndn3_nand_p1 dn3_b y3 vdd vdd pmos_lvt l=21n nfin=1
Ndn3_nand_p2 dn3_b xn3 vdd vdd pmos_lvt l=21n nfin=1
* output 2 fins: drives a V/I unit's inverter and gate pair
Nup3_outn up3 up3_b vss vss nmos_lvt l=21n nfin=2
Nup3_outp up3 up3_b vdd vdd pmos_lvt l=21n nfin=2
Ndn3_outn dn3 dn3_b vss vss nmos_lvt l=21n nfin=2
Ndn3_outp dn3 dn3_b vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_d0_b d0_b vss {0.15f*wire_scale}
Cw_d0_t d0_t vss {0.15f*wire_scale}
Cw_d1_b d1_b vss {0.15f*wire_scale}
Cw_d1_t d1_t vss {0.15f*wire_scale}
Cw_d2_b d2_b vss {0.15f*wire_scale}
Cw_d2_t d2_t vss {0.15f*wire_scale}
Cw_d3_b d3_b vss {0.15f*wire_scale}
Cw_d3_t d3_t vss {0.15f*wire_scale}
Cw_e0_b e0_b vss {0.15f*wire_scale}
Cw_e0_t e0_t vss {0.15f*wire_scale}
Cw_e1_b e1_b vss {0.15f*wire_scale}
Cw_e1_t e1_t vss {0.15f*wire_scale}
Cw_e2_b e2_b vss {0.15f*wire_scale}
Cw_e2_t e2_t vss {0.15f*wire_scale}
Cw_e3_b e3_b vss {0.15f*wire_scale}
Cw_e3_t e3_t vss {0.15f*wire_scale}
Cw_pd_en_b pd_en_b vss {0.15f*wire_scale}
Cw_pd_en_t pd_en_t vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_x0_n0 x0_n0 vss {0.15f*wire_scale}
Cw_x0_n1 x0_n1 vss {0.15f*wire_scale}
Cw_x0_p0 x0_p0 vss {0.15f*wire_scale}
Cw_x0_p1 x0_p1 vss {0.15f*wire_scale}
Cw_xn0 xn0 vss {0.15f*wire_scale}
Cw_xn0_n0 xn0_n0 vss {0.15f*wire_scale}
Cw_xn0_n1 xn0_n1 vss {0.15f*wire_scale}
Cw_xn0_p0 xn0_p0 vss {0.15f*wire_scale}
Cw_xn0_p1 xn0_p1 vss {0.15f*wire_scale}
Cw_y0 y0 vss {0.15f*wire_scale}
Cw_y0_n0 y0_n0 vss {0.15f*wire_scale}
Cw_y0_n1 y0_n1 vss {0.15f*wire_scale}
Cw_y0_p0 y0_p0 vss {0.15f*wire_scale}
Cw_y0_p1 y0_p1 vss {0.15f*wire_scale}
Cw_yn0 yn0 vss {0.15f*wire_scale}
Cw_yn0_n0 yn0_n0 vss {0.15f*wire_scale}
Cw_yn0_n1 yn0_n1 vss {0.15f*wire_scale}
Cw_yn0_p0 yn0_p0 vss {0.15f*wire_scale}
Cw_yn0_p1 yn0_p1 vss {0.15f*wire_scale}
Cw_up0_b up0_b vss {0.15f*wire_scale}
Cw_up0_nand_m0 up0_nand_m0 vss {0.15f*wire_scale}
Cw_up0_nand_m1 up0_nand_m1 vss {0.15f*wire_scale}
Cw_dn0_b dn0_b vss {0.15f*wire_scale}
Cw_dn0_nand_m0 dn0_nand_m0 vss {0.15f*wire_scale}
Cw_dn0_nand_m1 dn0_nand_m1 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_x1_n0 x1_n0 vss {0.15f*wire_scale}
Cw_x1_n1 x1_n1 vss {0.15f*wire_scale}
Cw_x1_p0 x1_p0 vss {0.15f*wire_scale}
Cw_x1_p1 x1_p1 vss {0.15f*wire_scale}
Cw_xn1 xn1 vss {0.15f*wire_scale}
Cw_xn1_n0 xn1_n0 vss {0.15f*wire_scale}
Cw_xn1_n1 xn1_n1 vss {0.15f*wire_scale}
Cw_xn1_p0 xn1_p0 vss {0.15f*wire_scale}
Cw_xn1_p1 xn1_p1 vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_y1_n0 y1_n0 vss {0.15f*wire_scale}
Cw_y1_n1 y1_n1 vss {0.15f*wire_scale}
Cw_y1_p0 y1_p0 vss {0.15f*wire_scale}
Cw_y1_p1 y1_p1 vss {0.15f*wire_scale}
Cw_yn1 yn1 vss {0.15f*wire_scale}
Cw_yn1_n0 yn1_n0 vss {0.15f*wire_scale}
Cw_yn1_n1 yn1_n1 vss {0.15f*wire_scale}
Cw_yn1_p0 yn1_p0 vss {0.15f*wire_scale}
Cw_yn1_p1 yn1_p1 vss {0.15f*wire_scale}
Cw_up1_b up1_b vss {0.15f*wire_scale}
Cw_up1_nand_m0 up1_nand_m0 vss {0.15f*wire_scale}
Cw_up1_nand_m1 up1_nand_m1 vss {0.15f*wire_scale}
Cw_dn1_b dn1_b vss {0.15f*wire_scale}
Cw_dn1_nand_m0 dn1_nand_m0 vss {0.15f*wire_scale}
Cw_dn1_nand_m1 dn1_nand_m1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_x2_n0 x2_n0 vss {0.15f*wire_scale}
Cw_x2_n1 x2_n1 vss {0.15f*wire_scale}
Cw_x2_p0 x2_p0 vss {0.15f*wire_scale}
Cw_x2_p1 x2_p1 vss {0.15f*wire_scale}
Cw_xn2 xn2 vss {0.15f*wire_scale}
Cw_xn2_n0 xn2_n0 vss {0.15f*wire_scale}
Cw_xn2_n1 xn2_n1 vss {0.15f*wire_scale}
Cw_xn2_p0 xn2_p0 vss {0.15f*wire_scale}
Cw_xn2_p1 xn2_p1 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_y2_n0 y2_n0 vss {0.15f*wire_scale}
Cw_y2_n1 y2_n1 vss {0.15f*wire_scale}
Cw_y2_p0 y2_p0 vss {0.15f*wire_scale}
Cw_y2_p1 y2_p1 vss {0.15f*wire_scale}
Cw_yn2 yn2 vss {0.15f*wire_scale}
Cw_yn2_n0 yn2_n0 vss {0.15f*wire_scale}
Cw_yn2_n1 yn2_n1 vss {0.15f*wire_scale}
Cw_yn2_p0 yn2_p0 vss {0.15f*wire_scale}
Cw_yn2_p1 yn2_p1 vss {0.15f*wire_scale}
Cw_up2_b up2_b vss {0.15f*wire_scale}
Cw_up2_nand_m0 up2_nand_m0 vss {0.15f*wire_scale}
Cw_up2_nand_m1 up2_nand_m1 vss {0.15f*wire_scale}
Cw_dn2_b dn2_b vss {0.15f*wire_scale}
Cw_dn2_nand_m0 dn2_nand_m0 vss {0.15f*wire_scale}
Cw_dn2_nand_m1 dn2_nand_m1 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_x3_n0 x3_n0 vss {0.15f*wire_scale}
Cw_x3_n1 x3_n1 vss {0.15f*wire_scale}
Cw_x3_p0 x3_p0 vss {0.15f*wire_scale}
Cw_x3_p1 x3_p1 vss {0.15f*wire_scale}
Cw_xn3 xn3 vss {0.15f*wire_scale}
Cw_xn3_n0 xn3_n0 vss {0.15f*wire_scale}
Cw_xn3_n1 xn3_n1 vss {0.15f*wire_scale}
Cw_xn3_p0 xn3_p0 vss {0.15f*wire_scale}
Cw_xn3_p1 xn3_p1 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_y3_n0 y3_n0 vss {0.15f*wire_scale}
Cw_y3_n1 y3_n1 vss {0.15f*wire_scale}
Cw_y3_p0 y3_p0 vss {0.15f*wire_scale}
Cw_y3_p1 y3_p1 vss {0.15f*wire_scale}
Cw_yn3 yn3 vss {0.15f*wire_scale}
Cw_yn3_n0 yn3_n0 vss {0.15f*wire_scale}
Cw_yn3_n1 yn3_n1 vss {0.15f*wire_scale}
Cw_yn3_p0 yn3_p0 vss {0.15f*wire_scale}
Cw_yn3_p1 yn3_p1 vss {0.15f*wire_scale}
Cw_up3_b up3_b vss {0.15f*wire_scale}
Cw_up3_nand_m0 up3_nand_m0 vss {0.15f*wire_scale}
Cw_up3_nand_m1 up3_nand_m1 vss {0.15f*wire_scale}
Cw_dn3_b dn3_b vss {0.15f*wire_scale}
Cw_dn3_nand_m0 dn3_nand_m0 vss {0.15f*wire_scale}
Cw_dn3_nand_m1 dn3_nand_m1 vss {0.15f*wire_scale}
.ends
