* filter step response to one 4 uA unit at 1 ns
Vdd_f vdd_f 0 {vdd}
Vrst rst 0 0
Istep 0 vctrl pulse(0 4u 1n 1p 1p 1 2)
Xfilter vctrl rst vdd_f 0 cdr_filter
.ic v(vctrl)={vdd/2} v(xfilter.vcap)={vdd/2}

.tran 1p {stop} uic
.control
run
wrdata {$name}.dat v(vctrl)
let tran_end = time[length(time)-1]
print tran_end
.endc
