# Crossed corners

The locked corners pair the slow process with the hot end and the low supply (ss, 0.665 V, 105 °C, passives at 1.2) and the fast process with the cold end and the high supply (ff, 0.735 V, -40 °C, passives at 0.8), because the kit's devices are slower hot. The specification's ranges allow other pairings as well, so each block's shortest bench has run once at four of them, outside CI (below).

| Crossing | Process | Supply | Temperature | rspread, cspread |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 °C | 1.2 |
| ff_hot_low_supply | ff | 0.665 V | 105 °C | 0.8 |
| ff_passives_high | ff | 0.735 V | -40 °C | 1.2 |
| ss_passives_low | ss | 0.665 V | 105 °C | 0.8 |

`make crossed-corners` runs them (`benches/sweeps/sweeps.py crossed`). The sign-off benches run through `signoff sim signoff/cdr.toml BENCH --corner C --at NAME=VALUE` with wire_scale at 1, and the design benches of the PD, V/I and filter (`benches/design/loop_blocks.py`) and of the divider and deserialiser (`benches/design/deser.py`) run alone with `--temp`, `--vdd`, `--rspread` and `--cspread`. Every run writes its log under `build/crossed_corners/CROSSING/`, and `python3 benches/sweeps/sweep_report.py crossed` makes the table below from what each bench printed. The lane and the model were not run at the crossings.

## Results

Figures as each bench printed them, in its own units (`build/crossed_corners/`). The rows that the benches hold at the locked corners are: eye at least 80 mV, recovery at most 200 ns, wander at most 20 mV, assert and release at most 20 ns, threshold 30 to 100 mV, hysteresis at least 5 mV, resolve at most 60 ps, offset at most 20 mV, band reach at most 2 %, f_max at most 8.8 GHz, held band 0 %, spacing at most 5 ps.

ring_bands, clock_phases and the deser bench ran on the ring of the energy change (6b2202f) with the benches of 80f9225; the others ran on the same cells before it, since the ring is in none of them.

The signal detector's rows, and those of its mismatch bench, ran again on the detector of 1d56164 (`python3 benches/sweeps/sweeps.py crossed --bench sigdet sigdet_mismatch`); amplitude_1010_mv is the 1010 pattern's peak at the detector's input through the channel, and highest_die_1010_threshold_mv the 1010 threshold of the die with the highest 1100 threshold of the 20, on a ramped 8 GHz sine.

| Bench | Figure | ss_cold | ff_hot_low_supply | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| ctle_eye | eye_height_mv | 416.78 | 227.07 | 497.79 | 172.39 |
| ctle_offset | recovery_ns | 138.217 | 62.386 | 135.009 | 62.793 |
| ctle_offset | prbs_wander_mv | 4.285 | 7.543 | 5.058 | 7.348 |
| sigdet | assert_ns | 2.61 | 1.71 | 1.75 | 2.76 |
| sigdet | release_ns | 14.31 | 6.20 | 14.34 | 5.57 |
| sigdet | threshold_mv | 59.50 | 61.50 | 65.50 | 62.50 |
| sigdet | hysteresis_mv | 16.00 | 10.00 | 18.00 | 10.00 |
| sigdet | assert_1010_ns | 4.66 | 2.80 | 2.98 | 6.17 |
| sigdet | amplitude_1010_mv | 234.58 | 132.88 | 328.76 | 100.11 |
| sigdet_mismatch | silent_asserts | 0 | 0 | 0 | 0 |
| sigdet_mismatch | missed_asserts | 0 | 0 | 0 | 0 |
| sigdet_mismatch | missed_releases | 0 | 0 | 0 | 0 |
| sigdet_mismatch | threshold_low3_mv | 33.00 | 33.25 | 42.47 | 33.64 |
| sigdet_mismatch | threshold_high3_mv | 87.05 | 89.16 | 89.12 | 91.04 |
| sigdet_mismatch | highest_die_1010_threshold_mv | 186.97 | 110.60 | 188.59 | 113.26 |
| sampler | resolve_ps | 40.07 | 31.47 | 28.27 | 42.78 |
| sampler_offset | offset_3sigma_mv | 15.264 | 18.488 | 14.666 | 17.853 |
| ring_bands | band_error_pct | 0 | 0 | 0 | 0 |
| ring_bands | f_max_ghz | 6.37504 | 7.12568 | 6.36148 | 7.14865 |
| ring_bands | held_band_error_pct | 0 | 0 | 0 | 0 |
| clock_phases | spacing_error_3sigma_ps | 3.69137 | 3.2984 | 3.97982 | 2.98777 |
| loop_blocks | pd_truth_failures | 0 | 0 | 0 | 0 |
| loop_blocks | vi_q62_up_ratio | 0.952787 | 1.16821 | 1.12373 | 1.04959 |
| loop_blocks | vi_q62_dn_ratio | 0.902072 | 1.07126 | 1.05973 | 0.964795 |
| loop_blocks | filter_leak_na | 0.00628648 | 0.338739 | 0.0141435 | 0.216637 |
| deser | div_errors | 0 | 0 | 0 | 0 |
| deser | div_fmax_ghz | 17.60 | 17.60 | 17.60 | 15.40 |
| deser | deser_errors | 0 | 0 | 0 | 0 |
| deser | deser_margin_ps | 170.6 | 170.6 | 162.8 | 162.8 |

## What failed

No block stopped working and no figure missed its row at any crossing. The closest are the signal detector's release after a held level, 14.3 ns at ss and -40 °C and at ff with the passives at 1.2 against 20 ns (its coupling's RC is longest there), its threshold at mean - 3 sigma over mismatch, 33.0 mV at ss and -40 °C against 30 mV, the sampler offset at ff, 105 °C and 0.665 V, 18.5 mV against 20 mV, and the eye at ss with the passives at 0.8, 172 mV against 80 mV.

Four benches failed on their own set-up before they gave figures, and each was mended and run again:

- The sigdet bench ran each clock pattern for 64 bits, 4 ns, and at ss with -40 °C and at ss with the passives at 0.8 the detector asserted on 1010 later than that (4.66 and 6.17 ns). A pattern now runs to the rows' 20 ns and stops once sd is up (`doc/failures/sigdet-crossings-bench.md`).

- The deser bench forces each of the divider's four start states with `.ic`. With the slave nodes alone forced, state 10 found no first time point at ss and -40 °C, and with the masters added, state 11 found none at ss with the passives at 0.8. Every node of both flops is now forced, keeper stacks included, and all four states run at every crossing (`doc/failures/deser-operating-point.md`).
- clock_phases retuned a mismatched seed by the frequency ratio that it showed at the nominal band; in another band that ratio need not hold, and one seed at ff ran 16 % slow. Each seed is now measured at its chosen band and vctrl and retuned there (`doc/failures/phases-seed-frequency.md`).
- ring_bands at ff with the passives at 1.2 found the ring, at band 0, 0.1 V and 105 °C in its held-band part, still starting 1.94 ns into the run, after its first window had opened. A ring that starts late now runs once more with its windows moved past its start.

At ss with the passives at 0.8 the channel and CTLE bring only 100 mV of 1010 to the detector, and the die with the highest threshold of the 20 needs 113 mV of a 1010 sine, so from silence such a die would wait for other data; this is open in `doc/design_review.rst`, row 27.

The ring's start-up is not a row. The slowest start in the main table was 1.49 ns, at ff with the passives at 1.2, while the sequencer waits 0.2 µs (25 reference ticks) in BIAS_WAIT before its band search.
