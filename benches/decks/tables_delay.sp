* fanout delay of an inverter
.subckt inverter a y vdd vss n=1 p=1
Nn y a vss vss nmos_lvt l=21n nfin={n}
Np y a vdd vdd pmos_lvt l=21n nfin={p}
.ends

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 50p 10p 10p 190p 400p)
X1 in a vdd 0 inverter n={fins_n} p={fins_p}
X2 a b vdd 0 inverter n={fins_n} p={fins_p}
X3 b c vdd 0 inverter n={load_n} p={load_p}
Xload c d vdd 0 inverter n={far_load_n} p={far_load_p}

.tran 0.1p 900p
.control
run
meas tran fall trig v(a) val=$half rise=2 targ v(b) val=$half fall=2
meas tran rise trig v(a) val=$half fall=2 targ v(b) val=$half rise=2
meas tran slew trig v(b) val=$upper fall=2 targ v(b) val=$lower fall=2
.endc
