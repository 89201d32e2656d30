* behavioural V/I: 4 uA a unit, into vctrl for up
.subckt cdr_vi up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn vctrl nbias pbias vdd vss
.func bit(x) {x > 0.35 ? 1 : 0}
Bi vss vctrl I = 4u*(bit(v(up0)) + bit(v(up1)) + bit(v(up2)) + bit(v(up3)) - bit(v(dn0)) - bit(v(dn1)) - bit(v(dn2)) - bit(v(dn3))) + 8u*(bit(v(fll_up)) - bit(v(fll_dn)))
.ends cdr_vi
