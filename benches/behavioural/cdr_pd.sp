* behavioural Alexander phase detector gated by transitions
.subckt cdr_pd d0 d1 d2 d3 e0 e1 e2 e3 pd_en up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss
.func bit(x) {x > 0.35 ? 1 : 0}
.func one(x) {x ? 0.7 : 0}
Bu0 up0 vss V = one(bit(v(pd_en)) && (bit(v(d0)) != bit(v(d1))) && (bit(v(d0)) != bit(v(e0))))
Bu1 up1 vss V = one(bit(v(pd_en)) && (bit(v(d1)) != bit(v(d2))) && (bit(v(d1)) != bit(v(e1))))
Bu2 up2 vss V = one(bit(v(pd_en)) && (bit(v(d2)) != bit(v(d3))) && (bit(v(d2)) != bit(v(e2))))
Bu3 up3 vss V = one(bit(v(pd_en)) && (bit(v(d3)) != bit(v(d0))) && (bit(v(d3)) != bit(v(e3))))
Bd0 dn0 vss V = one(bit(v(pd_en)) && (bit(v(d0)) != bit(v(d1))) && (bit(v(e0)) != bit(v(d1))))
Bd1 dn1 vss V = one(bit(v(pd_en)) && (bit(v(d1)) != bit(v(d2))) && (bit(v(e1)) != bit(v(d2))))
Bd2 dn2 vss V = one(bit(v(pd_en)) && (bit(v(d2)) != bit(v(d3))) && (bit(v(e2)) != bit(v(d3))))
Bd3 dn3 vss V = one(bit(v(pd_en)) && (bit(v(d3)) != bit(v(d0))) && (bit(v(e3)) != bit(v(d0))))
.ends cdr_pd
