* transient and waveforms of the ring decks
.control
tran {$step} {$stop}
wrdata {$name}.txt {$saved}
let tran_end = time[length(time)-1]
print tran_end
.endc
