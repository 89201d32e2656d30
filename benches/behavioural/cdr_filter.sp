* behavioural loop filter
.subckt cdr_filter vctrl vctrl_rst vdd vss
R1 vctrl vcap {1k*rspread}
C1 vcap vss {3.2p*cspread}
C2 vctrl vss {0.16p*cspread}
Bmid mid vss V = 0.5*v(vdd, vss)
Spark mid vcap vctrl_rst vss park
.model park sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends cdr_filter
