* CTLE input high-pass record, behind the link and front-end parts
.options klu noinit
.tran 0.5p {stop} 0 {max_step}
.control
option method=$method
set norefvalue
save time $saved
run
wrdata {$name}.dat $saved
let tran_end = time[length(time)-1]
print tran_end
.endc
