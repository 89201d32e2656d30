* gm/ID sweep of one fin each way
Vd d 0 {vds}
Vg g 0 {vgs}
Nn d g 0 0 nmos_lvt l=21n nfin=1
Vpd pd 0 {vdd-vds}
Vpg pg 0 {vdd-vgs}
Vps ps 0 {vdd}
Np pd pg ps ps pmos_lvt l=21n nfin=1

.control
foreach v $points
  alterparam vgs = $v
  reset
  op
  let idn = -i(Vd)
  let idp = i(Vpd)
  echo "row $v $&idn $&idp"
end
.endc
