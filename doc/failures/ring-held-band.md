# Ring band not held over temperature

The ring's frequency at a given band and vctrl follows the control current that the bias chain mirrors into its starving devices. The logic trains the band at one temperature and keeps it while the module warms or cools by up to 145 °C, so the frequency at a fixed band and vctrl has to stay inside what vctrl can correct.

## Failure

The first ring mirrored its whole control current from the bench's 20 µA on nbias. ring_bands gave held_band_error_pct of 11.0, 11.0 and 6.4 % at tt, ss and ff. The band chosen for 4.0 GHz at -40 °C was band 4 at every corner, and at 105 °C that band could not come down to 4.0 GHz with vctrl inside 0.1 V to vdd - 0.1 V. The band chosen at 105 °C (band 2) could not reach it at -40 °C either.

## Cause

At a fixed current the starved ring runs faster hot, as the thresholds fall. On top of that, the current at the trim node rose by 7 to 9 % from -40 °C to 105 °C, because the mirrors and the trim devices move with temperature (DC operating point of the bias chain alone, vctrl at vdd/2). At vdd/2 the bands ran 15 to 28 % faster at 105 °C than at -40 °C, while vctrl moves a band by only about ±12 %.

## Fix

Three quarters of the control current now comes from a Vsg/R reference inside the cell, and the last quarter still comes from nbias. A 20-fin PMOS (Nrefsense) below threshold holds its Vsg across Rref = 20 kΩ·rspread, and a follower (Nreffollow) feeds the resistor's current into the diode Nrefdiode, which Ntrim mirrors into the trim node with 34 fins beside 10 fins from nbias. The Vsg falls by 0.09 V from -40 °C to 105 °C, so the reference current falls by about 30 %. With the nbias share, the whole current at the trim node falls to 0.81, 0.82 and 0.80 of its cold value at tt, ss and ff, which is the fall that holds the frequency. At tt and 25 °C it is 146 µA, as before, so the trim, the slope and the power at tt stay where they were.

The reference has a zero-current state. Nstart pulls refdrain down while nref is below nbias and is off once the reference runs. Started from that state (refgate and refdrain at vdd, nref at 0), a transient of the reference devices alone reached 90 % of its final nref in 5.7, 7.0 and 8.6 ns at -40 °C at ff, tt and ss, and at once at 105 °C. Without Nstart it stayed off at -40 °C. Both are well inside the 0.2 µs wake budget.

The current now scales with 1/rspread, and ss no longer gains speed from its 105 °C. So ss runs slower and ff faster than before, and 4.0 GHz moved from bands 2, 3 and 4 at ss, tt and ff to bands 4, 3 and 3. The trim devices are unchanged, so the slope rose at ss, where the current is now lower, and fell at ff. The model's ring table and the loop figures that rest on Kvco need a refit at ss and ff.

We did not widen the control range instead, because the temperature coefficient was enough. A first attempt with the reference alone over-corrected; see `ring-held-band-reference-alone.md`.

## Results

`python3 benches/signoff/ring_bands.py --corner tt` (then `ss` and `ff`), transistors, before and after the fix. held_drift_pct is the signed change of the band that moves most, from -40 °C to 105 °C at vdd/2. The runs before the fix do not print it, so we took it with `ring.drift_pct` from the held tables that they wrote.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| held_band_error_pct | 11.0 | 0 | 11.0 | 0 | 6.44 | 0 |
| held_cold_to_hot_error_pct | 11.0 | 0 | 11.0 | 0 | 6.44 | 0 |
| held_hot_to_cold_error_pct | 7.44 | 0 | 10.0 | 0 | 6.00 | 0 |
| held_drift_pct | 27.8 | -2.73 | 24.4 | -3.17 | 28.4 | -2.38 |
| band_error_pct | 0 | 0 | 0 | 0 | 0 | 0 |
| f_max_ghz | 6.95 | 6.94 | 6.89 | 6.14 | 6.68 | 7.62 |
| band | 3 | 3 | 2 | 4 | 4 | 3 |
| vctrl_v | 0.381 | 0.382 | 0.385 | 0.323 | 0.412 | 0.298 |
| kvco_ghz_per_v | 2.25 | 2.25 | 1.53 | 1.76 | 3.02 | 2.67 |
| power_mw | 1.89 | 1.91 | 1.51 | 1.48 | 2.44 | 2.54 |
| startup_max_ns | 1.04 | 1.03 | 0.93 | 1.20 | 1.32 | 0.98 |
| spacing_error_ps | 0.008 | 0.014 | 0.038 | 0.048 | 0.027 | 0.010 |
| band_step_min_pct | 10.7 | 10.7 | 8.84 | 9.85 | 10.5 | 10.6 |
| band_step_max_pct | 11.8 | 11.8 | 11.3 | 11.5 | 11.9 | 11.9 |
| band_span_min_steps | 2.10 | 2.10 | 1.32 | 1.77 | 3.13 | 2.48 |

After the fix the same band is chosen at both temperatures at every corner (3, 4 and 3), and the vctrl that gives 4.0 GHz there moves by 10, 2 and 5 mV between -40 °C and 105 °C at tt, ss and ff. At ss the smallest centre step was 8.84 % before, under the plan's 9 %, and is 9.85 % now. Each run took 1075 to 1491 CPU seconds.
