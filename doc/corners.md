# Crossed corners

The locked corners pair the slow process with the hot end and the low supply (ss, 0.665 V, 105 °C, passives at 1.2) and the fast process with the cold end and the high supply (ff, 0.735 V, -40 °C, passives at 0.8), because the kit's devices are slower hot. The specification's ranges allow other pairings as well, so each block's shortest bench is to run once at four of them, outside CI. The first two have run; the two crossings of the passives have not (below).

| Crossing | Process | Supply | Temperature | rspread, cspread |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 °C | 1.2 |
| ff_hot_low_supply | ff | 0.665 V | 105 °C | 0.8 |
| ff_passives_high | ff | 0.735 V | -40 °C | 1.2 |
| ss_passives_low | ss | 0.665 V | 105 °C | 0.8 |

`make crossed-corners` runs them (`benches/sweeps.py crossed`). The sign-off benches run through `signoff sim signoff/cdr.toml BENCH --corner C --at NAME=VALUE` with wire_scale at 1, and the design benches of the PD, V/I and filter (`benches/loop_blocks.py`) and of the divider and deserialiser (`benches/deser.py`) run alone with `--temp`, `--vdd`, `--rspread` and `--cspread`. Every run writes its log under `build/crossed_corners/CROSSING/`, and `python3 benches/sweep_report.py crossed` makes the table below from what each bench printed. The lane and the model were not run at the crossings.

## Results

Figures as each bench printed them, in its own units (`build/crossed_corners/`). The rows that the benches hold at the locked corners are: eye at least 80 mV, recovery at most 200 ns, wander at most 20 mV, assert and release at most 20 ns, threshold 30 to 100 mV, hysteresis at least 5 mV, resolve at most 60 ps, offset at most 20 mV, band reach at most 2 %, f_max at most 8.8 GHz, held band 0 %, spacing at most 5 ps.

| Bench | Figure | ss_cold | ff_hot_low_supply |
| --- | --- | --- | --- |
| ctle_eye | eye_height_mv | 416.78 | 227.07 |
| ctle_offset | recovery_ns | 138.217 | 62.386 |
| ctle_offset | prbs_wander_mv | 4.285 | 7.543 |
| sigdet | assert_ns | 0.27 | 0.40 |
| sigdet | release_ns | 16.63 | 7.37 |
| sigdet | threshold_mv | 56.50 | 65.50 |
| sigdet | hysteresis_mv | 19.00 | 25.00 |
| sampler | resolve_ps | 40.07 | 31.47 |
| sampler_offset | offset_3sigma_mv | 15.264 | 18.488 |
| ring_bands | band_error_pct | 0 | 0 |
| ring_bands | f_max_ghz | 6.37546 | 7.12789 |
| ring_bands | held_band_error_pct | 0 | timed out |
| clock_phases | spacing_error_3sigma_ps | 3.18601 | 3.06675 |
| loop_blocks | pd_truth_failures | 0 | 0 |
| loop_blocks | vi_q62_up_ratio | 0.952787 | 1.16821 |
| loop_blocks | vi_q62_dn_ratio | 0.902072 | 1.07126 |
| loop_blocks | filter_leak_na | 0.00628648 | 0.338739 |
| deser | div_errors | operating point failed | 0 |
| deser | div_fmax_ghz | operating point failed | 17.60 |
| deser | deser_errors | not reached | stopped |
| deser | deser_margin_ps | not reached | stopped |

## What failed

No block stopped working and no figure missed its row at the two crossings that ran through. The closest are the signal detector's release after a held level at ss and -40 °C, 16.6 ns against 20 ns (its coupling's RC is longest there), and the sampler offset at ff, 105 °C and 0.665 V, 18.5 mV against 20 mV.

Three runs did not give their figures, and none of them is counted as a pass:

- The deser bench at ss and -40 °C stopped on the operating point of its divider run from the start state 10, which the bench forces with `.ic` on the divider's internal nodes ("Transient op failed, timestep too small"). The lane starts its divider from the operating point instead, and the divider runs from the other start states were not reached. Whether the block or the bench's forced start fails there is not known yet.
- ring_bands at ff, 105 °C and 0.665 V printed band_error_pct 0 and f_max_ghz 7.13, but did not finish its held-band part within the bench's 45 minutes, because CI's own runs shared the cores with it.
- The deser bench at ff, 105 °C and 0.665 V gave the divider's figures (no error, 17.6 GHz) and was stopped during its deserialiser runs to leave the cores to CI.

The two crossings of the passives against the transistors (ff_passives_high and ss_passives_low) were started and then stopped for the same reason, so none of their figures is given. These runs stay in `signoff/pending` under crossed_corners.
