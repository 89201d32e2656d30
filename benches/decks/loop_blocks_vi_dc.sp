* V/I currents into a held vctrl over a sweep, idle and with each input high alone, behind the bias part
Vdd_vi vdd_vi 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Vup0 up0 0 0
Vup1 up1 0 0
Vup2 up2 0 0
Vup3 up3 0 0
Vdn0 dn0 0 0
Vdn1 dn1 0 0
Vdn2 dn2 0 0
Vdn3 dn3 0 0
Vfll_up fll_up 0 0
Vfll_dn fll_dn 0 0
Xvi up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn vctrl nbias pbias vdd_vi 0 cdr_vi

* A sweep starts each point from the one before; separate operating points took ten times the CPU.
.control
save v(vctrl) i(Vctrl) i(Vdd_vi)
dc Vctrl {$start} {$stop} {$step}
let point = 0
while point < length(v(vctrl))
  let level = v(vctrl)[point]
  let into = i(Vctrl)[point]
  let drawn = i(Vdd_vi)[point]
  echo "level $&point $&level"
  echo "row idle $&point $&into $&drawn"
  let point = point + 1
end
foreach input up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn
  alter V{$input} dc = $supply
  dc Vctrl {$start} {$stop} {$step}
  let point = 0
  while point < length(v(vctrl))
    let into = i(Vctrl)[point]
    let drawn = i(Vdd_vi)[point]
    echo "row $input $&point $&into $&drawn"
    let point = point + 1
  end
  alter V{$input} dc = 0
end
.endc
