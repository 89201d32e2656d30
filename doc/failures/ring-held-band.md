# Ring band not held over temperature

A band chosen for 4.0 GHz at one end of the temperature range does not reach it at the other with vctrl inside the V/I's compliance of 0.1 V to vdd - 0.1 V. ring_bands on transistors gives held_band_error_pct of 11.0, 11.0 and 6.4 % at tt, ss and ff.

The ring's starving current is mirrored from the bench's 20 µA, which does not move with temperature, so the delay falls as the devices' thresholds drop when hot. At a fixed band and vctrl the ring runs 20 to 27 % faster at 105 °C than at -40 °C, while one band covers only about 1.3 to 3 band steps of 11 %.

Not fixed yet. The starving current needs a temperature coefficient that cancels the drift, or the bands must widen enough to cover it. The row held_band stays in `signoff/pending` until then.
