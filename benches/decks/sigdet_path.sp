* signal detector on the CTLE output, behind the link and front-end parts, with seeded noise after

* The CTLE drives ctlep/ctlen, and the run's seeded noise sources join them to outp/outn, where
* the samplers and the detector sit.
Xctle padp padn ctlep ctlen nbias vdd 0 cdr_ctle
Cw_ctlep ctlep 0 {0.15f*wire_scale}
Cw_ctlen ctlen 0 {0.15f*wire_scale}
* sd's route to the logic's synchroniser, and the synchroniser's next stage
Croute_sd sd 0 {1f*wire_scale}
Cnext_sd sd_load 0 1f

* detector on its own supply, into a logic input
Vsigdet vdd_sigdet 0 {vdd}
Xsigdet outp outn nbias vdd_sigdet 0 sd cdr_sigdet
Xsd_load sd sd_load vdd 0 logic_input

* output stage held as when silent while the operating point is found
.ic v(xsigdet.y)={vdd} v(xsigdet.present)=0 v(xsigdet.sdb)={vdd} v(sd)=0
* The operating point at ff and -40 C needs a shunt on every node. It moves the detector's
* 1 Mohm gate nodes by 0.2 mV, alike on both.
.options rshunt=1e9
.options klu
.tran 1p {stop} 0 {step}
.control
save time v(sd) v(padp) v(padn) i(Vsigdet) v(outp) v(outn)
let use_assert_stop = {$assert_stop}
if use_assert_stop
  stop when v(sd) > {$assert_level}
end
run
wrdata {$name}.dat v(sd) v(padp) v(padn) i(Vsigdet) v(outp) v(outn)
let tran_end = time[length(time)-1]
print tran_end
.endc
