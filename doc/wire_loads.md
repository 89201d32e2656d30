# Margins with the wire loads doubled

Nothing analog is drawn on ASAP7, so every local net carries an estimated 0.15 fF of wire, scaled by the corner parameter wire_scale. This note gives every margin that a row holds at wire_scale 1 and 2 at tt, ss and ff, so a layout that comes in at up to twice the estimate can be judged against it.

## Runs

The lane figures, and the ring and phase-spacing figures marked (CI), come from the CI run of `.ci/run` on a clean clone of 80f9225, whose sign-off run holds the lane at every corner with wire_scale 1 and, for the stretch row lane_prbs_wire2x, with wire_scale 2. Every other figure comes from `make wire-loads` (`benches/sweeps/sweeps.py wires`), which runs each sign-off bench alone at one corner and one wire scale with `signoff sim signoff/cdr.toml BENCH --corner C --at wire_scale=S`, and `python3 benches/sweeps/sweep_report.py wires` makes the table from what each bench printed in `build/wire_loads/`. The phase spacing at tt and ff with wire_scale 2 ran on the ring of the energy change (6b2202f); the CTLE, signal detector, sampler and offset figures ran before it, on the same cells, since the ring is in none of those benches. The model's rows (relock, cold lock, jitter tolerance) take their parameters from the same characterisation and are not repeated here.

## Results

A figure marked (CI) comes from the CI run, every other one from the sweep. Each is as the bench printed it, in its own units. The rows hold the eye at 80 mV or more, the resolve time at 60 ps or less, the offset at 20 mV or less, the phase spacing at 5 ps or less, the band reach at 2 % or less, the top band at 8.8 GHz or less, the held band at 0 %, the signal detector's delays at 20 ns or less and its threshold in 30 to 100 mV, the offset recovery at 200 ns or less, and the lane at 0 errors and 1.2 pJ/bit or less at tt.

| Bench | Figure | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 |
|---|---|---|---|---|---|---|---|
| lane | prbs_errors | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) |
| lane | bits_compared | 256 (CI) | 256 (CI) | 256 (CI) | 256 (CI) | 256 (CI) | 256 (CI) |
| lane | sampling_margin_mv | 171.67 (CI) | 167.55 (CI) | 135.981 (CI) | 149.771 (CI) | 134.479 (CI) | 135.027 (CI) |
| lane | margin_agreement_pct | 5.09109 (CI) | 5.67608 (CI) | 12.4646 (CI) | 0.694938 (CI) | 8.6265 (CI) | 8.12621 (CI) |
| lane | energy_pj_per_bit | 0.162338 (CI) | 0.164679 (CI) | 0.119937 (CI) | 0.122129 (CI) | 0.226184 (CI) | 0.228728 (CI) |
| lane | sig_det_held | 1 (CI) | 1 (CI) | 1 (CI) | 1 (CI) | 1 (CI) | 1 (CI) |
| ctle_eye | eye_height_mv | 355.33 | 355.98 | 345.25 | 346.79 | 290.31 | 291.22 |
| ctle_offset | recovery_ns | 95.543 | 95.569 | 137.427 | 137.458 | 61.880 | 61.901 |
| ctle_offset | prbs_wander_mv | 5.540 | 5.537 | 4.046 | 4.043 | 7.770 | 7.766 |
| sigdet | assert_ns | 0.27 | 0.30 | 0.65 | 0.71 | 0.12 | 0.14 |
| sigdet | release_ns | 11.61 | 11.77 | 14.72 | 14.88 | 8.21 | 8.35 |
| sigdet | threshold_mv | 60.50 | 61.50 | 75.50 | 77.50 | 45.50 | 47.50 |
| sigdet | hysteresis_mv | 24.00 | 24.00 | 28.00 | 29.00 | 20.00 | 21.00 |
| sampler | resolve_ps | 32.98 | 36.79 | 44.88 | 50.27 | 24.87 | 27.56 |
| sampler_offset | offset_3sigma_mv | 15.675 | 15.381 | 17.240 | 16.872 | 14.736 | 14.608 |
| ring_bands | band_error_pct | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) |
| ring_bands | f_max_ghz | 6.9419 (CI) | 6.93536 (CI) | 6.13535 (CI) | 6.12629 (CI) | 7.6235 (CI) | 7.61929 (CI) |
| ring_bands | held_band_error_pct | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) | 0 (CI) |
| clock_phases | spacing_error_3sigma_ps | 3.39048 (CI) | 3.3913 | 2.97484 (CI) | 2.98562 (CI) | 3.98135 (CI) | 3.9709 |

## Reading

Doubling every wire load moves no margin across its row. The sampler is the most sensitive block: its decision time grows by 10 to 12 % (32.98 to 36.79 ps at tt, 44.88 to 50.27 ps at ss, 24.87 to 27.56 ps at ff), which leaves 9.7 ps of the 60 ps at ss, because the extra load sits on its latch and x nodes, where the regeneration takes place. The CTLE output, the signal detector and the input high-pass barely move (an eye within 1.5 mV, release 0.16 ns later, a threshold 1 to 2 mV higher), since the wire loads are small against the samplers' input capacitance and the pads. The offset draws are the same seeds, and the offsets move by less than 0.4 mV. The ring's band map moves by less than 0.1 % at every corner, so band reach and the held band keep their 0 %, and the phase spacing moves by 0.02 ps or less.

The lane keeps 0 errors in 256 bits at every corner with the wires doubled, and sig_det stays high over the compared bits. Its smallest sampling margin goes from 171.7 to 167.6 mV at tt, from 136.0 to 149.8 mV at ss and from 134.5 to 135.0 mV at ff. These moves are of the size that a different dither of the bang-bang loop gives on its own (`doc/failures/lane-margin-time-grid.md`), and the model's replay of the same bits moves by 4.9, 4.2 and 0.1 mV, so we read no loss of margin from the wires there. The energy rises by 1.4, 1.8 and 1.1 % (0.162 to 0.165, 0.120 to 0.122 and 0.226 to 0.229 pJ/bit), which keeps the plan's 0.25 pJ/bit at ff with the wires doubled; energy_wire2x at tt (1.2 pJ/bit) holds.
