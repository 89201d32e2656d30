# CTLE: gain kept rising far past 8 GHz

The first working sizing had 250 Ω loads, 180-fin input devices and a 300 Ω, 180 fF degeneration. The CTLE design bench (AC, eight samplers as load, transistors) gave 4.9 dB more gain at 8 GHz than at DC at tt, but the gain went on rising to a maximum at 22 GHz (30 GHz at ff), 1.5 dB above its value at 8 GHz. That boosts nothing the 16 Gb/s data needs and spends 1.0 mW at tt.

The output pole sat at 2.5 ps, far inside the 8 ps that the samplers' kickback allows, so nothing rolled the gain off above the degeneration pole.

We doubled the loads to 500 Ω and halved the current, the input pair, the tails and the degeneration capacitor, and doubled the degeneration resistor. The zero and the drop stayed where they were, the output time constant rose to 4.7 ps at ss with the samplers of that time (18-fin input pairs), and the maximum moved to 16 GHz at tt and 12 GHz at ss. The ctle_eye bench at ss (transistors) went from 344 mV to 350 mV at half the power. The loads were later brought back to 300 Ω for a heavier sampler (see the note on the sampler load).
