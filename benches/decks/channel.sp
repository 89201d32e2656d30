* Bench channel: RLGC ladder with skin and dielectric loss, lossless delay line, module pads

* The legs are uncoupled 50 ohm lines with ground return. All the loss sits in twelve
* sections of 6 ps, and the T line behind them holds the rest of the delay, so the
* ladder stays short. The channel is the board's and takes no corner spread.

.subckt channel inp inn outp outn
Xp inp outp channel_leg
Xn inn outn channel_leg
.ends channel

.subckt channel_leg in out
X1 in n1 channel_section
X2 n1 n2 channel_section
X3 n2 n3 channel_section
X4 n3 n4 channel_section
X5 n4 n5 channel_section
X6 n5 n6 channel_section
X7 n6 n7 channel_section
X8 n7 n8 channel_section
X9 n8 n9 channel_section
X10 n9 n10 channel_section
X11 n10 n11 channel_section
X12 n11 n12 channel_section
Tdelay n12 0 out 0 z0=50 td=400p rel=10
.ends channel_leg

* Skin effect: seven parallel R-L branches in series, corners f from 0.05 to 50 GHz,
* two a decade, each with R = rskin * sqrt(f / 1 GHz) and L = R / (2 pi f), so the
* series resistance rises as sqrt(f) above 50 MHz.
* Dielectric loss: five series R-C branches to ground, corners f from 0.5 to 50 GHz,
* each with G = gdiel * f / 1 GHz and C = G / (2 pi f), so the shunt conductance
* rises as f.
* rskin and gdiel set the loss at 8 GHz to 6.0 dB, about 40 % of it in the conductor.
.subckt channel_section a b
.param rskin=0.429 gdiel=0.1283m twopi=6.283185

* series
Rdc a s0 0.1667
Lext s0 s1 300p
Rskin1 s1 s2 {rskin*sqrt(0.05)}
Lskin1 s1 s2 {rskin/sqrt(0.05)/(twopi*1e9)}
Rskin2 s2 s3 {rskin*sqrt(0.1581)}
Lskin2 s2 s3 {rskin/sqrt(0.1581)/(twopi*1e9)}
Rskin3 s3 s4 {rskin*sqrt(0.5)}
Lskin3 s3 s4 {rskin/sqrt(0.5)/(twopi*1e9)}
Rskin4 s4 s5 {rskin*sqrt(1.581)}
Lskin4 s4 s5 {rskin/sqrt(1.581)/(twopi*1e9)}
Rskin5 s5 s6 {rskin*sqrt(5)}
Lskin5 s5 s6 {rskin/sqrt(5)/(twopi*1e9)}
Rskin6 s6 s7 {rskin*sqrt(15.81)}
Lskin6 s6 s7 {rskin/sqrt(15.81)/(twopi*1e9)}
Rskin7 s7 b {rskin*sqrt(50)}
Lskin7 s7 b {rskin/sqrt(50)/(twopi*1e9)}

* shunt
Cext b 0 120f
Rdiel1 b d1 {1/(gdiel*0.5)}
Cdiel1 d1 0 {gdiel/(twopi*1e9)}
Rdiel2 b d2 {1/(gdiel*1.581)}
Cdiel2 d2 0 {gdiel/(twopi*1e9)}
Rdiel3 b d3 {1/(gdiel*5)}
Cdiel3 d3 0 {gdiel/(twopi*1e9)}
Rdiel4 b d4 {1/(gdiel*15.81)}
Cdiel4 d4 0 {gdiel/(twopi*1e9)}
Rdiel5 b d5 {1/(gdiel*50)}
Cdiel5 d5 0 {gdiel/(twopi*1e9)}
.ends channel_section

* The pad capacitance is on the die, so it takes the corner's cspread; the
* coupling capacitors are the module's and take none.
.subckt module_pads inp inn padp padn
* module AC coupling
Ccouplep inp padp 100n
Ccouplen inn padn 100n

* pad and ESD
Cpadp padp 0 {200f*cspread}
Cpadn padn 0 {200f*cspread}
.ends module_pads
