* signal detector's input stages on the silent CTLE output, behind the link and front-end parts
Xctle padp padn outp outn nbias vdd 0 cdr_ctle

* sd's route to the logic's synchroniser, and the synchroniser's next stage
Croute_sd sd 0 {1f*wire_scale}
Cnext_sd sd_load 0 1f

* detector on its own supply, into a logic input
Vsigdet vdd_sigdet 0 {vdd}
Xsigdet outp outn nbias vdd_sigdet 0 sd cdr_sigdet_input
Xsd_load sd sd_load vdd 0 logic_input

* KLU breaks .noise, and ff needs the shunts.
.options sparse
.options rshunt=1e9
.control
* The density has fallen 15 times from 20 GHz by 1 THz, and the total to 1 THz is 10 % above
* that to 200 GHz.
noise v(outp, outn) Vtxp dec 10 1e6 1e12
setplot noise2
print onoise_total
.endc
