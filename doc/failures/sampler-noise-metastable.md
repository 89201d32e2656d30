# Sampler noise from an operating point at metastability

Our first `.noise` run of the StrongARM for the link model held its clock high with equal inputs. The operating point then sits at the latch's metastable point with the input pair in triode, and the input-referred noise came out at 86 mV rms, far above anything the lane shows.

We now hold one sampler's latch nodes at vdd from the bench, so its input pair stays in its integrating state behind the real front end (channel, pads, termination, CTLE and the other seven samplers), refer the pair's current noise to the input, and integrate the density under the sinc² of the measured integration window. That gives 1.53 mV rms at tt (`benches/signoff/link.py`, transistors).
