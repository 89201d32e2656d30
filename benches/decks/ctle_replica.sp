* replica diodes for the CTLE's load, each with its resistor, in the order of replica_sweep.py's cases
Vsupply vdd 0 {vdd}

* n diodes from the supply through 5k
Rcase0 vdd node0 {5k*rspread}
Ncase0 node0 node0 0 0 nmos_lvt l=21n nfin=12
Rcase1 vdd node1 {5k*rspread}
Ncase1 node1 node1 0 0 nmos_lvt l=21n nfin=4
Rcase2 vdd node2 {5k*rspread}
Ncase2 node2 node2 0 0 nmos_lvt l=21n nfin=1

* p diodes to ground through their resistors
Ncase3 node3 node3 vdd vdd pmos_lvt l=21n nfin=2
Rcase3 node3 0 {3k*rspread}
Ncase4 node4 node4 vdd vdd pmos_lvt l=21n nfin=1
Rcase4 node4 0 {5k*rspread}
Ncase5 node5 node5 vdd vdd pmos_lvt l=21n nfin=1
Rcase5 node5 0 {4k*rspread}
Ncase6 node6 node6 vdd vdd pmos_lvt l=21n nfin=1
Rcase6 node6 0 {3k*rspread}

.control
op
print v(node0) v(node1) v(node2) v(node3) v(node4) v(node5) v(node6)
.endc
