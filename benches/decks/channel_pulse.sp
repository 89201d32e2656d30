* channel pulse response between 100 ohm ports, from the bench transmitter on txp and txn
.include channel.sp

Xchannel txp txn outp outn channel
Rloadp outp 0 50
Rloadn outn 0 50

.control
tran $step $stop 0 $step
let output = v(outp) - v(outn)
wrdata {$name}.dat output
let tran_end = time[length(time)-1]
print tran_end
.endc
