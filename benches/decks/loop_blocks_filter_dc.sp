* filter leakage and power, not parked
Vdd_f vdd_f 0 {vdd}
Vrst rst 0 0
Vctrl vctrl 0 {vdd/2}
Xfilter vctrl rst vdd_f 0 cdr_filter

* 1 TOhm shunts (under 1 pA) keep the floating park nodes from a false operating point.
.options rshunt=1e12
.control
let point = 0
foreach value $points
  alter Vctrl dc = $value
  op
  echo "row dc $&point $&i(Vctrl) $&i(Vdd_f)"
  let point = point + 1
end
.endc
