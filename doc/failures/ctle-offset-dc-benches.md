# CTLE offset: benches that hold a differential in the operating point

Once the CTLE cancels a DC shift at its input, nothing that sits in the operating point reaches its output. Two measurements relied on it.

The sampler bench's drive starts at its first sign at time zero, so the loop had already taken that level out. The sampled inputs alternated between about zero and twice the amplitude, and the bench stopped with "the sampled input did not settle at 20.0 mV" at tt. The link characterisation took dc_gain from an AC run at 1 MHz, below the loop's corner of about 4 MHz, where the loop takes most of the gain away.

The link characterisation now takes dc_gain, with the loop's time constant and gain, from a fit to the CTLE output's answer to a TX step (the model's README). The sampler bench's drive has to start at zero and take its first sign 20 ps in, ahead of the first clock edge. With that change and the new CTLE, the sampler bench at tt gives resolve_ps = 32.98, as it does with the old CTLE and the old drive.
