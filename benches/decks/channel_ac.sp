* channel S21 between 100 ohm ports
.include channel.sp

Vsourcep sourcep 0 dc 0 ac 0.5
Vsourcen sourcen 0 dc 0 ac 0.5 180
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50
Xchannel inp inn outp outn channel
Rloadp outp 0 50
Rloadn outn 0 50

.control
ac lin $points 0 $stop
let output = v(outp) - v(outn)
let source = v(sourcep) - v(sourcen)
wrdata {$name}.dat output source
.endc
