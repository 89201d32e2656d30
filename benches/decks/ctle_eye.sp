* CTLE output record, behind the link and front-end parts
.tran 0.5p {stop} 0 1p
.control
save time v(outp) v(outn)
run
wrdata {$name}.dat v(outp) v(outn)
let tran_end = time[length(time)-1]
print tran_end
.endc
