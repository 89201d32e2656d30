* filter park from a rail, released from reset at 1 ns
.include loop_blocks_driver.sp

Vdd_f vdd_f 0 {vdd}
Vrst src 0 pulse(0 {vdd} 1n 20p 20p 1u 2u)
Xdrive_rst src rst vdd_f driver
Xfilter vctrl rst vdd_f 0 cdr_filter
.ic v(vctrl)={start_level} v(xfilter.vcap)={start_level}

.tran 10p {stop} uic
.control
option method=$method
run
wrdata {$name}.dat v(vctrl) v(xfilter.vcap)
meas tran i_park avg i(Vdd_f) from=$average_from to=$average_to
let tran_end = time[length(time)-1]
print tran_end
.endc
