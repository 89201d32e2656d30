* signal detector die: transient from its held silent state
.include sigdet_die.sp

.tran 1p {stop} 0 {step}
.control
save time v(sd)
run
wrdata {$name}.dat v(sd)
let tran_end = time[length(time)-1]
print tran_end
.endc
