* V/I charge of one pulse, behind the bias part and the part that drives one input from src
.include loop_blocks_driver.sp

Vdd_vi vdd_vi 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vctrl vctrl 0 {level}
Vsrc src 0 pulse(0 {vdd} 300p 10p 10p {width} 2n)
Xvi up0 up1 up2 up3 dn0 dn1 dn2 dn3 fll_up fll_dn vctrl nbias pbias vdd_vi 0 cdr_vi

.tran 0.5p {stop}
.control
run
wrdata {$name}.dat i(Vctrl) v($pin)
let tran_end = time[length(time)-1]
print tran_end
.endc
