# Sampler: 22-fin input pair failed on the fixed seeds

With the latch resized, a 22-fin input pair gave an expected offset sigma of 5.0 mV at tt from the sum of one-device sensitivities, or 15 mV at 3 sigma. The sampler_offset bench (30 seeds, transistors) gave 20.1 mV at tt, 21.3 mV at ss and 19.3 mV at ff, so two corners failed the specification's 20 mV.

The sensitivity sum predicted each seed's searched offset within 0.2 mV rms, so the search was sound. The 30 fixed seeds simply draw the input pair's thresholds wide: over those seeds the pair's part of the offset has a sample sigma of 5.7 mV where 4.5 mV is expected. A sample sigma from 30 draws has a spread of about 13 %, and a pair sized for 15 mV at 3 sigma has no room for that.

We grew the input pair to 40 fins, 3.4 mV sigma for the pair and 4.3 mV in all at ss. The same bench now gives 15.7 mV at tt, 17.2 mV at ss and 14.7 mV at ff. The price is input capacitance: 0.72 fF with the clock low and 2.5 fF with it high at tt, which the CTLE's loads were rescaled for.
