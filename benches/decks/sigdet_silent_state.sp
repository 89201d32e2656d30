* signal detector die: node voltages of its operating point
.include sigdet_die.sp

.control
let use_optran = {$optran}
if use_optran
  optran 0 0 0 100p 20n 1n
end
op
print all
.endc
