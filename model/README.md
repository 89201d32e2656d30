# Link model

The model runs the lane bit by bit around the Verilated `cdr_logic`. It moves from event to event: ring phase instants, sampler decisions reaching the PD, clk1g and reference edges, and the run's own knobs. Between two events every current is constant, so the loop filter is solved exactly and the ring's phase is the integral of f(band, vctrl) over the exact vctrl. `make model` builds `build/model/cdr_model` (Verilator `--cc --build` of `rtl/*.sv`, then these sources, g++ -O2). Its parameters are the file format of the characterisation (`make model-params`).

## Stages

| File | Stage | Equation |
|---|---|---|
| `transmitter.cpp` | TX | Bit n leaves at t_n = start + n·UI + (A/2)·UI·sin(2π f t) + rj·N(0,1), with UI = ui / (1 + ppm·10⁻⁶). Its level is ±1 from the data pattern, 0 at the common mode, or the last data level when held. The pattern is PRBS7 (x⁷ + x⁶ + 1), PRBS15 (x¹⁵ + x¹⁴ + 1), PRBS31 (x³¹ + x²⁸ + 1), 1010 or 1100, chosen from the start or from a time on, each from its first bit and each PRBS seeded all ones |
| `channel.cpp` | coupling capacitors | b(n+1) = x(n) + (b(n) − x(n))·exp(−ui / coupling_tau), one bit at a time |
| `channel.cpp` | CTLE input high-pass | c(n+1) = g·u(n) + (c(n) − g·u(n))·exp(−ui / offset_tau), with g = offset_gain and u(n) = s_∞·x(n) − dc_gain·b(n), the bit's low-frequency output, s_∞ being the step's final value below |
| `channel.cpp` | channel to CTLE | y(t) = Σ (x(n) − x(n−1))·s(t − t_n) − dc_gain·b − c, with s(τ) = Σ_{m≥0} pulse(τ − m·ui). Without jitter this is Σ x(n)·pulse(t − t_n); with it, each edge moves on its own. Past the pulse's end, s holds its mean over the last UI. b and c are those of the bit whose edge last reached the CTLE |
| `sampler.h` | samplers | v = y + offset + noise·N(0,1) at each phase instant; the decision sign(v) appears sampler_delay + sampler_tau·ln(0.2 V / \|v\|) later (no extra time at 0.2 V or more, where the characterisation measures sampler_delay) |
| `phase_detector.h` | PD | up(k) = t(k)·(d(k) ⊕ e(k)), dn(k) = t(k)·(e(k) ⊕ d(k+1)), t(k) = d(k) ⊕ d(k+1), on the latched sampler outputs pd_delay after they change; slice 3 takes d0 as it stands |
| `charge_pump.h` | V/I | I = vi_leak(v) + Σ up(k)·vi_up_k(v) + dn(k)·vi_dn_k(v) + fll_up·vi_fll_up(v) + fll_dn·vi_fll_dn(v), at the present vctrl |
| `loop_filter.cpp` | filter | filter_ripple·dv/dt = I − (v − c)/R, C·dc/dt = (v − c)/R − park·C·(c − filter_park)/filter_park_tau, solved exactly over each segment |
| `ring.h` | ring | dθ/dt = f_band(vctrl), phase k of cycle n at θ = n + k/8; each cycle's last step also takes ring_jitter·N(0,1) |
| `deserialiser.h` | divider, deserialiser | d0 and d1 re-latched at phase 5, captured with d2 and d3 at phase 1 of the next cycle; clk1g falls at phase 1 of cycle 4m + 4 with the word of cycles 4m..4m+3 on des_data, and rises at phase 1 of cycle 4m + 2 |
| `signal_detector.h` | signal detector | present when half the peak-to-peak of y at the last 16 bits' cursors exceeds sigdet_threshold (or `--sigdet-threshold`); sig_det follows after sigdet_assert or sigdet_release |
| `logic.cpp` | logic | `cdr_logic` evaluated at every clk1g edge and every 4 ns reference edge, its outputs fed straight back |
| `word_checker.cpp` | word checker | delivered bit m against TX bit m + offset, for each 32-bit word on `word` with `word_valid` after a rising clk1g |

Tables are held at their end values outside their axis, and vctrl and vcap stay between the rails.

The CTLE takes a DC shift at its input out with a first-order loop, its input capacitors charged through their bias resistors, so the model puts a first-order loop on the CTLE output's low-frequency part. It acts on the baseline that the coupling capacitors leave after a held idle, and on the data's own running disparity as the circuit does. The characterisation steps the TX from its common mode to a held level through the channel and fits the CTLE output's shift to y = a·e^(−t/coupling_tau) − g·a·coupling_tau / (coupling_tau − offset_tau)·(e^(−t/coupling_tau) − e^(−t/offset_tau)), the loop's answer to the decaying step. It gives offset_tau, offset_gain (1 for a loop without DC residue) and dc_gain, the shift per TX level that the step would leave without the loop (one level is 200 mV differential into a matched load, as for the pulse).

Some behaviour is our choice where the cells leave it open. An input that has not resolved when the sampler's clock falls, half a ring period after sampling, gives a coin toss at that edge; the PD sees it then and the deserialiser keeps the earlier decision if it captures first. The deserialiser's latency is three phases from the sampling of a word's last bit to des_data, and the logic takes the word two ring cycles later on the rising clk1g. The TX's random jitter defaults to 0.5 ps rms; the ring's comes from the parameters.

## Signal detector

The transistor detector is AC coupled at its input (about 5 ns), amplifies, holds the larger of its two outputs on a node that follows the peak, and compares that with a replica of the same chain driven by a DC reference amplitude. It has no clock, so its decision doesn't depend on the ring's phase against the data, and its threshold is stated as the peak differential of a 1100 pattern at its input. The model reads half the peak-to-peak of the CTLE output at the last 16 bits' cursors, which span the filter's nanosecond, and takes the measured threshold and delays.

Like the coupling, this rule is blind to a shift that moves little within 16 bits. A level, held or decaying, reads as silent, and data that resume on the coupling capacitors' shift after a held idle (which y carries, through b) assert it within the assert delay and 16 bits. A DC-coupled detector that needs hits of both signs would wait microseconds there, as the design review found for a fast correction keyed to sig_det. The rule and the circuit differ in two ways, and neither changes a decision at tt:

- The circuit holds the peak between data crossings, and the rule takes the extremes at the cursors. On the tt pulse the rule reads 1100 at 0.97 of its peak, PRBS7 at 0.96 and 1010 at 1.01. The circuit loses gain at 8 GHz, so it needs a larger 1010 than 1100, which the rule doesn't; through the channel 1010 still asserts it within about 3 ns at every corner (sigdet bench), and each of the three patterns is more than twice the largest threshold at the CTLE output.
- When the TX stops on a held level, the coupling passes that step to the rectifier, and sd stays up for a few coupling time constants. The characterisation's release is the worse of the two idles, so the model applies that longer release after both.

The runs take the delays of the nominal die at any `--sigdet-threshold`; in the circuit the tail after a held level lasts longer at a lower threshold, by roughly 5 ns × ln(nominal / threshold).

The parameter file may give `sigdet_threshold_low3` and `sigdet_threshold_high3`, the threshold at its mean − 3 sigma and mean + 3 sigma over mismatch, always together and the lower first. The model only checks them; the logic bench runs its idle cases at each.

## Word checker

The runs count errors against the bits the TX actually sent, so lock and BER mean the same on any pattern. The checker keeps the last 4096 TX bits with their levels and whether each is a data bit (not before the TX's start, nor in an idle). Each word the logic delivers is compared at the alignment in force, 32 bits at once. A word whose TX bits there are not all data bits is skipped; one that differs counts its differing bits and one errored word.

Before any alignment, and after a word that differs, the checker looks for an exact match of the word among the newest TX bits, over a span of twice the expected lag and two words more either side (256 bits at tt). The lag is the TX's lead, the cursor, and the ten ring cycles and a phase from a word's first data sample to `word_valid`. Of several matches, as 1010, 1100 and PRBS7 give, it takes the one nearest that lag, because a whole period off would compare well until the next idle or pattern change and then count false errors. A new alignment after the first is a slip. A word that can't be compared, for want of any alignment or because its TX bits have left the store, counts as an errored word, since it can't be verified.

## Runs

Each run prints `name = value` lines on stdout, and its simulated bits per CPU second on stderr. Runs are limited by simulated time (`--stop`), seeds are fixed (`--seed`, default 1), and a run that never locks prints its length as the lock time, says so on stderr and still exits 0. Parameter faults stop the model with the file and key named and exit 1; a bad command line exits 2.

| Run | Command | Prints |
|---|---|---|
| cold lock | `cdr_model lock --params P [--ppm 200]` | locked, cold_lock_us (from reset release), lock_time_us, lock_after_us (from the last knob), band and vcap_v at lock, fll_windows, fll_pulses, noisy_margin_mv, the loop figures, final state, cal_fail, checker_errors (the logic's PRBS7 count), and from the last knob to the run's end bits_compared, bit_errors, errored_words and slips |
| loop figures | `cdr_model loop --params P` | band, vcap_v, ring_ghz, kvco_ghz_per_v, iunit_ua, kvco_iunit_r_mhz (Kvco · I_unit · filter_r at the lock point), rc_over_tring |
| relock | `cdr_model relock --params P` | relock_common_us and relock_held_us (each the worst over the idle lengths), relock_us (the worst of all), relock_common_10ns_us to relock_held_50us_us (one for each idle), relock_worst_idle_us (the worst idle's length), relocks_missed, the worst vctrl excursion of each kind, band_kept, idle_us (the longest idle) |
| hold | `cdr_model hold --params P [--hold-for 1e-3]` | locked, cold_lock_us, hold_us, and over the stretch after the cold lock hold_bits_compared, hold_bit_errors, hold_errored_words, hold_slips, hold_lock_drops and hold_pd_en_drops (falling edges), hold_fail, hold_fll_pulses; final state, cal_fail, checker_errors |
| jitter tolerance | `cdr_model jtol --params P [--sj-hz 10e6]` | jtol_10mhz_uipp, jtol_failed_uipp, ber_log10 and ber_worst_sigmas without sinusoidal jitter, with rj_ps, noise_mv and ring_jitter_ps assumed |
| bathtub | `cdr_model bathtub --params P [--curve FILE]` | the BER estimate of the jitter run's kind against the data samplers' phase offset from the loop's lock point (-0.5 to 0.5 UI): bathtub_open_ui at 10⁻¹², ber_log10_centre, and the curve as CSV |
| lane replay | `cdr_model replay --params P --band B --vcap V --tx-start T --pd-enable-at T --first-phase0 T --margin-bits FIRST N` | sampling_margin_mv (smallest \|y\| at the data samplers), bits_compared, bit_errors, ring_ghz_at_pd_en, ring_error_pct |
| stage checks | `cdr_model stages --params P` | filter step, park, coupling-capacitor and offset-loop answers for the tests |
| pattern | `cdr_model pattern --pattern NAME` | period_bits (where the first 64 bits come round again) and longest_run of equal bits, from the TX's generator alone |

Lock is the first time after which no delivered bit differs from the one sent, with the lock flag set, confirmed over `--hold` (10 µs). A candidate needs an alignment of the word checker and no errored word since. The logic's PRBS7 checker decides nothing: the model still reads its count through the register port, clearing it when it starts to watch and whenever it saturates, and prints it as checker_errors. The model reads the status there too. The noisy margin is the smallest decided input (offset and noise included) signed by the bit sent, from lock to the end of the run.

Relock idles for 10 ns, 20 ns, 50 ns, 200 ns, 1 µs, 10 µs and 50 µs, each once with the TX at its common mode and once held at its last level, and each after its own cold lock, with the band kept. The data then resume in the run's pattern. `--idle-length` runs one length of both kinds instead, and `--stop` is the limit of each relock (50 µs); an idle with no relock by then counts in relocks_missed and stands at that limit. The hold run locks as the lock run does, then sends `--hold-for` more of the same traffic and counts over that stretch; a lane with no cold lock still runs the stretch and prints hold_fail = 1. The jitter tolerance run takes sampler noise and the TX's random jitter out of the decisions and puts them into a Gaussian tail at each data sample instead: the error probability is Q(m / σ) with m the signed input and σ² = noise² + (slope · rj)². The ring's jitter stays in the decisions, because the loop tracks it as it accumulates. An amplitude passes when the mean estimate over 20 jitter periods is at or below 10⁻¹², the word checker counts no errored word and lock holds; the run doubles the amplitude until a trial fails and then bisects to `--jtol-step`, each trial from a fresh lock.

The replay runs without the logic: offsets, noise and random jitter off, FLL pumps off, vcap = vctrl at t = 0, pd_en low until `--pd-enable-at`, and the ring's phase 0 at `--first-phase0`. Data sample 4n + k is d(k) of ring cycle n counted from that instant.

The logic cases take these knobs on `lock`: `--ring-scale`, `--kvco-scale` (each band's slope about vdd/2), `--c-scale`, `--silent-until`, `--zero-offset d0..e3`, `--band-override B`, `--idle T D common|held` (prints the vctrl excursion and pd_en_off_ns, the time from the idle's start to pd_en low), `--stop-ring T D` (the ring restarts after D, or when the logic parks vctrl or changes band), `--ring-push T F D` (from T the ring runs at F times f(band, vcap) at T, its mean frequency then, whatever vctrl and the band do, for D or to the end at 0, and then follows f(band, vctrl) again from the phase it reached), `--reset-at T W`, `--stuck-data T WORD` (des_data held at the hex WORD from T on, a stuck data path behind the pads and the detector, which still see the TX), `--disable-at T`, `--enable-at T`, `--checker-lock` (control bit 5 set in the one control write after reset release, with enable in bit 0, the override in bit 1 and its band in bits 4:2; the enable writes keep bit 5 and clear the override), `--vcap`, `--sigdet-edges FILE` for a CSV of sig_det's edges, `--tx-bits FILE` for a CSV of every TX bit, and `--trace FILE` for a CSV of time, state, band, count error (of a 128-cycle window, from the ring's present frequency), vctrl, vcap, lock, pd_en, the FLL pulses so far, and the word checker's bits compared and bit errors from the run's start. Every run takes `--pattern NAME` (prbs7, prbs15, prbs31, 1010 or 1100 from the start; prbs7 by default), `--pattern-at T NAME` (that pattern from T on, from its first bit, any number of times), and `--sigdet-threshold V` in place of sigdet_threshold. On `lock`, a pattern change, a ring push or a stuck data path counts as a knob, so lock_after_us is from the last one. The hold run takes all of them too. `cdr_model` without arguments lists every option.
