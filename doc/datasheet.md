# 16 Gb/s quarter-rate CDR receiver: datasheet

## Description

The IP is the receive lane of a serial host port: a 16 Gb/s NRZ clock and data recovery from the pads to a 32-bit word at 500 MHz, on ASAP7 LVT FinFETs at 0.7 V ±5 % from -40 to 105 °C. A four-stage differential ring at 4 GHz gives eight phases half a UI apart, and each phase clocks a StrongARM sampler directly, so the ring retimes and demultiplexes the data with no full-rate clock. Four samplers take data and four take edges, and their transition-gated bang-bang decisions drive a V/I converter into a series-RC filter on the ring's control line. A transistor 4:16 deserialiser hands 16-bit words at 1 GHz to the logic, which builds the 32-bit word, chooses one of the ring's eight bands against a 125 MHz reference, runs a frequency-locked loop and the wake-up sequence, and reports lock from the ring's frequency whatever the traffic. A continuous-time signal detector enables the loop only while data arrive.

It is a pre-layout design. Every analog block is hand-written SPICE on the kit's devices with ideal resistors and capacitors and an estimated 0.15 fF on each local net, and the logic is SystemVerilog routed by the kit's stock OpenROAD flow. The channel is the project's own RLGC model of 6 dB at 8 GHz, and no compliance with a standard is claimed.

## Block diagram

```
 bench TX --- channel ---+ pads    +------+   +------+   8 x StrongARM   d0..3 --> deser 4:16 --> logic 16:32 --> word[31:0] @ 500 MHz
 400 mVppd   RLGC 6 dB   | 200 fF  | term |-->| CTLE |--> sampler ------> e0..3 --+      ^ tap 5    ^  |  ^
 50 ohm legs @ 8 GHz     | per leg +------+   +------+        ^ clk0..7           |      | c1g0..3 |  |  +-- ref_clk 125 MHz, sig_det
                                                  +--> sigdet  |                   v      |         |  |
           ibias 20 uA -> bias   +--------------+  vctrl  +-------+   +-----+   +----+   |  clk1g  |  +--> band, fll_up/dn,
                                 | ring 4 GHz   |<--------| R + C |<--| V/I |<--| PD |<--+---------+      pd_en, vctrl_rst
                                 | 8 bands      |--> 16 clock buffers, divider /4 (tap 1)
                                 +--------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| padp, padn | in | analog | Differential data, AC-coupled on the module, terminated 2 × 50 Ω on chip |
| ibias | in | analog | 20 µA bias current into the lane |
| ref_clk | in | 125 MHz | Reference for the band search, the FLL, the lock monitor, the time-outs and the registers |
| rst_n | in | ref_clk | Active-low reset of the logic |
| reg_write, reg_addr[2:0], reg_wdata[15:0] | in | ref_clk | Register write port |
| reg_rdata[15:0] | out | ref_clk | Register read data |
| word[31:0] | out | clk1g | Received word, first bit received in bit 0 |
| word_valid | out | clk1g | word is new on this cycle (500 MHz) |
| lock | out | clk1g | The ring is locked to the data |
| cal_fail | out | clk1g | No band reaches the reference, or the loop hit a rail outside idle |
| clk1g | out | 1 GHz | The divided ring clock that word and word_valid leave on |
| vdd, vss | supply | | 0.7 V ±5 % |

Between the analog lane and the logic run des_data (q0..q15), clk1g, sig_det, band[2:0], fll_up, fll_dn, pd_en and vctrl_rst. vctrl is brought out of the lane top for observation only.

| Address | Register | Bits |
|---|---|---|
| 0 | control | [0] enable (reset 1), [1] band override, [4:2] override band, [5] checker_lock |
| 1 | status | [0] lock, [1] cal_fail, [5:2] sequencer state, [8:6] band |
| 2 | errors | PRBS7 checker's error count, a test feature; a write clears it |

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss | slow | 0.665 V | 105 °C | +20 % |
| ff | fast | 0.735 V | -40 °C | -20 % |

The data rate is 16 Gb/s and may sit up to 200 ppm off the reference. The bench transmitter swings 400 mVppd from 50 Ω legs with real edges, through 6.0 dB of channel loss at 8 GHz and 200 fF of pad capacitance a side. Mismatch is a threshold offset of 15 mV sigma for a one-fin device, falling with the square root of the fin count. Each local net carries 0.15 fF of wire, which the ×2 column doubles.

## Performance

Every figure below comes from a whole run of the sign-off command, `signoff run signoff/cdr.toml` as `.ci/run` calls it, on ad6c31a (SIGNOFF PASS), which runs each bench at tt, ss and ff with fixed seeds. The release run on e424174 gave the same figures, apart from the model's and the lane's, which moved when the V/I table came from a DC sweep (`doc/failures/vi-dc-sweep.md`). A figure marked transistors comes from ngspice on the kit's BSIM-CMG devices, a figure marked model from the C++ link model with parameters that the same bench characterised on transistors at that corner, and a figure marked flow from the routed logic. The ×2 column gives the same figure with every local wire load doubled, at tt, ss and ff unless a corner is named, from the doubled-wire rows of the same run and, for margin_agreement and energy_budget, from its lanes at wire_scale 2.

| Row | Limit | tt | ss | ff | ×2 | From |
|---|---|---|---|---|---|---|
| channel_loss | 5.9 to 6.1 dB | 6.0008 dB | | | | channel model |
| channel_pulse | at most 5 % | 0.0385 % | | | | channel model |
| lane_prbs_tt, lane_prbs | 0 errors | 0 | 0 | 0 | 0, 0, 0 | transistors, PRBS7 +200 ppm through pads and channel |
| lane_bits_tt, lane_bits | at least 254 bits | 256 | 256 | 256 | 256, 256, 256 | transistors |
| energy_tt | at most 1.2 pJ/bit | 0.164 | | | 0.166 | transistors, analog lane |
| margin_agreement | at most 20 % | 2.82 % | 0.90 % | 8.09 % | 0.35, 1.89, 8.32 % | model against transistors |
| ctle_eye_ss | at least 80 mV | | 345.3 mV | | 346.8 mV | transistors, 127 bits |
| sampler_resolve_ss | at most 60 ps | | 44.9 ps | | 50.3 ps | transistors, 20 mV input |
| sampler_offset | at most 20 mV | 15.7 mV | 17.2 mV | 14.7 mV | | transistors, 30 dies each from a supply ramp |
| phase_spacing | at most 5 ps | 3.39 ps | 2.97 ps | 3.98 ps | 2.99 ps at ss | transistors, 12 dies each |
| band_reach | at most 2 % | 0 % | 0 % | 0 % | 0, 0, 0 % | transistors |
| ring_fmax | at most 8.8 GHz | 6.94 GHz | 6.14 GHz | 7.62 GHz | | transistors |
| relock | at most 2 µs | 0.446 µs | 0.446 µs | 0.446 µs | | model |
| cold_lock | at most 20 µs | 4.76 µs | 4.75 µs | 4.82 µs | | model |
| cold_lock_stretch (stretch) | at most 5 µs | 4.76 µs | 4.75 µs | 4.82 µs | | model |
| jtol_stretch (stretch) | at least 0.3 UIpp | 10.65 UIpp | 7.9 UIpp | 16.0 UIpp | | model estimate at 10 MHz |
| ber_estimate (stretch) | log10 at most -12 | -270.7 | -121.8 | -757.8 | | model estimate |
| logic_bench | 0 failures | 0 | | | | logic on the model, 23 cases |
| logic_reset | 0 unknown outputs | 0 | | | | Icarus |
| flow_violations | 0 | 0 | | | | flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 24.3, 31.8 ps | | | | flow, slow corner |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 165.7, 15.5 ps | | | | flow, fast corner |
| logic_energy (stretch) | at most 0.5 pJ/bit | 0.242 | | | | flow, typical Liberty |
| held_band | 0 % | 0 % | 0 % | 0 % | | transistors, -40 and 105 °C |
| energy_budget | at most 0.25 pJ/bit | 0.164 | 0.121 | 0.228 | 0.166, 0.123, 0.231 | transistors, analog lane |
| sigdet_assert | at most 20 ns | 1.94 ns | 1.98 ns | 1.75 ns | | transistors |
| sigdet_assert_1010, _1100 | at most 20 ns | 2.99, 2.07 ns | 3.31, 2.13 ns | 2.62, 1.85 ns | | transistors, from silence through the channel |
| sigdet_release | at most 20 ns | 9.68 ns | 12.59 ns | 6.70 ns | | transistors |
| sigdet_threshold_min, _max | 30 to 100 mV | 64.5 mV | 60.5 mV | 69.5 mV | | transistors |
| sigdet_hysteresis | at least 5 mV | 14 mV | 11 mV | 17 mV | | transistors |
| sigdet_mismatch_silent, _assert, _release | 0 dies | 0 | 0 | 0 | | transistors, 20 dies each |
| sigdet_mismatch_threshold_min | at least 30 mV | 41.4 mV | 34.2 mV | 45.3 mV | | transistors, mean - 3 sigma |
| sigdet_mismatch_threshold_max | at most 100 mV | 88.7 mV | 86.1 mV | 93.3 mV | | transistors, mean + 3 sigma |
| ctle_offset_recovery | at most 200 ns | 95.5 ns | 137.4 ns | 61.9 ns | | transistors, 200 mV step |
| ctle_offset_wander | at most 20 mV | 5.54 mV | 4.05 mV | 7.77 mV | | transistors, PRBS7 |
| cold_lock_prbs31 | at most 20 µs | 4.76 µs | 4.75 µs | 4.82 µs | | model |
| hold_prbs31_errors, _drops, _fails | 0 | 0 | 0 | 0 | | model, 1 ms at +200 and -200 ppm |
| hold_prbs31_bits | at least 3.1e7 | 3.2e7 | 3.2e7 | 3.2e7 | | model |
| relock_prbs31 | at most 2 µs | 0.354 µs | 0.446 µs | 0.614 µs | | model |
| vi_direction | 0 units | 0 | 0 | 0 | | transistors, V/I units that pump against their input |

The first rows down to logic_energy are the specification's, and the rest are the project's own. The transistor lane starts from the band and vcap that the logic found on the model at the same corner, enables the PD 1.5 ns in, and compares 16 words after the first eight.

| Lane figure | tt | ss | ff | tt ×2 | ss ×2 | ff ×2 |
|---|---|---|---|---|---|---|
| start band, vcap | 3, 0.381 V | 4, 0.327 V | 3, 0.304 V | 3, 0.382 V | 4, 0.328 V | 3, 0.305 V |
| sampling margin, transistors | 168.5 mV | 150.4 mV | 135.4 mV | 164.4 mV | 148.8 mV | 135.1 mV |
| sampling margin, model replay | 163.7 mV | 151.7 mV | 146.3 mV | 163.8 mV | 151.6 mV | 146.3 mV |
| noisy margin, model (model bench, wire_scale 1 only) | 155.1 mV | 140.2 mV | 135.8 mV | | | |
| energy | 0.164 pJ/bit | 0.121 pJ/bit | 0.228 pJ/bit | 0.166 pJ/bit | 0.123 pJ/bit | 0.231 pJ/bit |
| sig_det rises | 2.55 ns | 2.58 ns | 2.36 ns | 2.65 ns | 2.70 ns | 2.45 ns |

At 16 Gb/s the analog lane draws 2.62, 1.94 and 3.65 mW at tt, ss and ff (its energy a bit times the rate), of which the ring takes 1.46, 1.12 and 1.93 mW at 4 GHz (ring_bands) and the signal detector 38, 32 and 48 µW (sigdet). The routed logic takes 3.87 mW at tt with clk1g at 1 GHz (flow).

## Lock, jitter tolerance and BER

The logic trains the lane on its own. After reset it waits for the bias, searches the ring's bands with vctrl parked against the 125 MHz reference and takes the band whose count lies nearest the target, then runs the FLL, which pumps vctrl for a time proportional to the count error and measures its own gain from the first pump. The PD is enabled once the signal detector sees data, and lock is taken from the ring's frequency against the reference, never from the payload, so any scrambled traffic locks. After an idle that kept the band, the lane goes back to tracking as soon as the detector is steady.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Cold lock, PRBS7 and PRBS31, +200 ppm | 4.76 µs | 4.75 µs | 4.82 µs | model |
| Band and vcap at lock | 3, 0.381 V | 4, 0.327 V | 3, 0.304 V | model |
| Relock, worst over idles of 10 ns to 50 µs, PRBS7 (worst idle) | 0.446 µs (1 µs) | 0.446 µs (1 µs) | 0.446 µs (1 µs) | model |
| Relock, the same with PRBS31 resuming | 0.354 µs | 0.446 µs | 0.614 µs | model |
| Jitter tolerance at 10 MHz, BER 1e-12 | 10.65 UIpp | 7.9 UIpp | 16.0 UIpp (search ceiling) | model estimate |
| BER estimate, log10 | -270.7 | -121.8 | -757.8 | model estimate |
| Noisy sampling margin | 155.1 mV | 140.2 mV | 135.8 mV | model |
| Kvco in the lock band | 2.43 GHz/V | 1.97 GHz/V | 2.97 GHz/V | transistors |
| Proportional step Kvco · I_unit · R | 10.05 MHz | 9.46 MHz | 10.29 MHz | transistors |
| Stability factor R·C / T_ring | 12.8 | 18.4 | 8.2 | transistors |

The BER estimates and the jitter tolerance assume 0.5 ps rms of random jitter at the transmitter, 0.25 ps rms a period in the ring, and the samplers' input-referred noise from `.noise` (1.53, 2.06 and 1.32 mV rms at tt, ss and ff). The model decides without the transmitter's jitter and the samplers' noise, and takes a Gaussian tail of both at each data sample, so a BER is an estimate and not a count. Jitter tolerance is the largest sinusoidal jitter whose estimate stays at or below 1e-12. The model's search stops at 16 UIpp, so the ff figure is a floor. The curve from 1 to 400 MHz is in the plots below, searched up to 128 UIpp on the parameters that `make plots` characterises. Below about 6 MHz the tolerance is bounded by the lock monitor, since jitter that moves the ring 0.2 % reads as a frequency error and drops lock. The transistor lane is noiseless and compares 256 bits a corner, which proves no low error rate.

## Logic

The logic goes through the kit's stock OpenROAD flow on asap7 LVT (`flow/flow.sh`). clk1g is constrained at 455 ps, a quarter of the ring's 8.8 GHz limit, because band search and band override run the logic from whatever band the ring is in, and ref_clk at 8000 ps, each with a 5 % derate. The report times the routed netlist with its parasitics at the slow and the fast corner. The flow stops after synthesis when any register's clock pin can't take the clocks at the slow corner.

| Figure | Value |
|---|---|
| Cells, area | 8091 cells, 1025 µm² |
| Detailed-route violations | 0 |
| Setup and hold slack, slow corner (SS Liberty) | 24.3 ps, 31.8 ps |
| Setup and hold slack, fast corner (FF Liberty) | 165.7 ps, 15.5 ps |
| Power at tt, clk1g at 1 GHz | 3.87 mW, 0.242 pJ/bit |

The registers of the band search, the FLL, the lock monitor, the sequencer and the PRBS7 checker change only on alternate cycles, which `make rtl-check` proves with Yosys for each of their 709 bits, so the paths between them get two cycles and every other path keeps one. The energy takes the typical Liberty with clk1g at its working 1 GHz and des_data toggling half the cycles, with every other input quiet. The flow's own `make lvs` fails as installed, so it isn't run.

## Plots

`make plots` makes every plot below from the design as it stands. The wire-load plot reads the report of a whole sign-off run and stops when any input that the report lists has changed since. The plots in the tree are those of `make plots` on c530c73, after the release run on e424174, whose report the wire-load plot read. That run took 8.5 minutes with the ss and ff parameter files made, and with them up to date it takes under three.

| Plot | What it shows |
|---|---|
| ![channel loss](plots/channel_loss.png) | The channel's differential loss, 6.0 dB at 8 GHz (AC run of the channel deck) |
| ![eye](plots/ctle_eye_tt.png) | The CTLE output eye at tt on transistors, 127 bits of PRBS7 through the channel |
| ![bathtub](plots/bathtub.png) | The model's BER estimate at tt against the data samplers' phase offset from the lock point |
| ![training trace](plots/training_trace.png) | A cold lock at tt on the model: band, count error, vctrl and vcap, lock and pd_en against time |
| ![band map](plots/band_map.png) | The ring's frequency against vctrl in every band at tt, ss and ff, with the lane's loads, 4.0 GHz and the band the lane holds |
| ![wire loads](plots/wire_loads.png) | The margin to its limit at wire_scale 1 and 2 of each row that has a doubled-wire row |
| ![jitter tolerance](plots/jtol.png) | The model's jitter tolerance at 1e-12 from 1 to 400 MHz at tt, ss and ff |

## Open items

Every binding row of the specification is met at tt, ss and ff. What is not built yet stands in `signoff/pending`, and the design review's table (`doc/design_review.rst`) names the run for each finding:

| Item | State |
|---|---|
| Ring over mismatch | No bench runs the ring with mismatch on its devices, so band reach, the held band and the FLL's gain range are shown for the nominal die only (pending row ring_mismatch) |
| Detector dies from a supply ramp | The detector's mismatch bench starts each die from the nominal cell's silent state, and the phase-spacing bench starts the ring's phases from .ic (pending row mismatch_supply_ramp). The sampler offset bench starts each die from a supply ramp |
| Baseline under long patterns | The CTLE's input high-pass sits near 4 MHz, and no bench gives the margin under PRBS31 against PRBS7 (pending row baseline_long_patterns) |
| 8 Gb/s burst mode | Not built (pending row half_rate_mode) |

Known limits of the design as it stands, each with its row in the design review: a detector die with a high threshold needs 113 mV of 1010 at ss with the passives at 0.8, where the channel brings 100 mV, so it waits for other data when a host starts with 1010 (row 27); the detector's threshold moves 6 to 7 mV with the supply (row 23); and the lock monitor sees frequency, not phase, so a ring that has lost its control within 0.2 % of the data holds LOCKED with bits in error (row 38).

The design is pre-layout. Every figure is from schematics with estimated wire loads, and the ×2 column shows how each margin moves when they double.
