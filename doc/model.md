# Link model

The link model simulates the receiver bit by bit around the real logic. The logic is `rtl/rudi_logic.sv` compiled by Verilator, and the analog side is a few equations fed by a parameter file that the characterisation writes for each corner from the transistor schematics. The model trains the lane as the logic would on silicon, runs bursts, sleeps and temperature drift, and estimates the jitter tolerance and the energy of a burst. Its eye and sampling-phase figures are measured with the same code as the transistor lane, so the two compare like for like.

Every figure of the model is a model figure. It is exactly as good as the parameter file that it was given and the assumptions listed below.

## Running it

`make` builds `build/bin/rudi_link`, `build/bin/rudi_lane` and `build/bin/logic_bench`. All three link the Verilated logic from `build/verilated/`, which `make` builds from `rtl/*.sv` with Verilator's own flags.

| Command | What it does | Figures |
|---|---|---|
| `rudi_link train --params P --channel long [--trace T.csv] [--seed 1]` | Chooses the CTLE code with the highest model eye among those with a start latency, resets the logic, writes the code, wakes the lane and sends training bursts until STATUS shows `start_done` | `ctle_code`, `dco_band`, `dco_code`, `sd_code`, `trim_d0` to `trim_e3`, `offset_flags`, `dco_code_min`, `dco_code_max`, `dco_code_run_min`, `dco_code_run_max`, `training_time_us` |
| `rudi_link train --params P --channel long --freq-only` | Runs the power-up calibration (FREQ, then OFFSET) up to ARMED on a file that may lack the start path's records, with the CTLE code of the highest model eye | `ctle_code`, `dco_band`, `dco_code`, `freq_error_counts`, and where OFFSET finished `trim_d0` to `trim_e3` and `offset_flags`, then `training_time_us` |
| `rudi_link train --params P --channel long --dco-band B --dco-code C` | The whole training without FREQ, from band B and code C | as `train` |
| `rudi_lane train --params P --channel long --slicer-offset V [--freq-only \| --dco-band B --dco-code C]` | The same trainings for the transistor lane, on a file without mismatch and with every slicer offset set to V | as `rudi_link train` |
| `rudi_link eye --params P --channel long --ctle-code C --dco-band B --dco-code D --sd-code S [--vdd V] [--temp T]` | Model eye at the slicer inputs over bits 40 to 127, and the sampling phase of the open-loop ring at bits 40 and 127 where the parameter file holds a start latency for the code (otherwise stderr says so and the phase figures are left out) | `model_eye_height_mv`, `model_eye_width_ui`, `model_eye_delay_s`, `model_eye_centre_ui`, `model_sampling_phase_bit40_ui`, `model_sampling_phase_bit127_ui` |
| `rudi_link jtol --params P --channel long [--dco-band B --dco-code C] [--points J.csv]` | Trains, then sweeps sinusoidal jitter at 1 MHz with the transmitter at +200 and −200 ppm, settled and in a burst | the training's figures, `jtol_plus200_uipp`, `jtol_minus200_uipp`, `jtol_burst_plus200_uipp`, `jtol_burst_minus200_uipp`, `jtol_passes_above_failure`, `jtol_settled_bits_simulated`, `jtol_burst_bits_simulated`, `jtol_bits_simulated`, `jtol_1mhz_uipp`, `jtol_burst_1mhz_uipp` |
| `rudi_link burst --params P --channel long [--dco-band B --dco-code C] [--power-active W]` | Trains, times the logic's enables over one burst from SLEEP, and gives the energy per bit at 1% utilisation in 1 µs bursts | `power_active_mw`, `power_sleep_mw`, `awake_ns`, `bias_to_wake_edge_ns`, `sleep_request_to_bias_off_ns`, `burst_us`, `period_us`, `burst_pj_per_bit`, `active_pj_per_bit`, `burst_energy_ratio` |

`--dco-band` and `--dco-code` go together, and every command that trains takes them. The host then asks for every calibration, cancels FREQ in CAL_PENDING and writes DCO_BAND and DCO_CODE before the first wake, so FREQ never runs. OFFSET runs at that wake, and START searches from the loaded codes over the training bursts. The training fails if the logic holds other codes when it reaches ARMED. `--power-active` replaces the file's `power_active` (in W), for example with the lane deck's measured active power.

`dco_code_min` and `dco_code_max` are the lowest and highest DCO_CODE over the START bursts, read before the first and after each. The held code moves only at a burst's stop, when the CDR's frozen code is copied back. `dco_code_run_min` and `dco_code_run_max` are the lowest and highest code that the DCO saw while the ring ran in those bursts, which the proportional path and the sigma-delta move a few steps about the held code. The band does not change during START, and the training fails if it does.

Progress goes to stderr and figures to stdout as `name = number`, and `# method:` lines on stdout say how `jtol` and `burst` made their figures. The tool exits with 2 on a bad argument or parameter file, 3 when a figure can't be made (training that does not finish, an eye that never opens) and 1 on an internal error. The training trace holds one row each time an enable, a code or a trim changes, and `dco_code` at most every 20 ns. `make model-plots` runs `train` and `jtol` at tt and draws the two plots below.

## Parameter file

`model/params/CORNER.txt` holds one record a line, and `#` starts a comment. The reader rejects an unknown record, a record given twice, a field that is not a number and a file that lacks any scalar record, a `start_cycle`, a baseline for a pulse, or a `start_crossing` or `ctle_delay` for a code that has a start latency. A lookup that the run needs and the file lacks (a CTLE code, a DCO band, a start latency) fails with the record's name.

With `--freq-only` the reader also takes a file written before the start-path run, without any `start_latency`, `start_crossing`, `ctle_delay` or `start_cycle` record, and without `start_slope_ps_per_c`, `power_active`, `power_sleep` and `warmup`. A file that holds some start records must still hold all of them. Without start records, the ring that FREQ and OFFSET start by force starts at once and runs at its settled frequency from the first cycle, because FREQ opens its first count 16 reference cycles later and OFFSET judges whole words. Any other start of the ring still needs the records, so a burst on such a file fails.

| Record | Meaning |
|---|---|
| `corner NAME`, `vdd V`, `temp C`, `ui S` | Corner, its supply and temperature, and the UI |
| `pulse CHANNEL CODE T0 STEP N v1 .. vN` | Differential volts at the slicer inputs for one transmitted 1 (1.0 Vppd) amid steady 0s, less the steady-0 level, sampled from T0 after the transmitter's edge, STEP apart |
| `baseline CHANNEL CODE V` | Differential level at the slicer inputs for a steady 0 |
| `slicer_offset_sigma V`, `slicer_trim_step V`, `slicer_trim_range V`, `slicer_noise_rms V`, `ctle_offset_sigma V` | Slicer offset spread, trim step and range, noise at the slicer inputs, the first CTLE stage's offset at the slicer inputs. The two spreads are not simulated by the bench that writes the file: they come from `benches/offset_record.txt`, the committed record of the 12-sample runs of `make slicer-offset ctle-offset offset-record` (see the slicer note), and they are 0 in the lane benches' own mismatch-free file. |
| `dco BAND CODE HZ` | Measured points of the DCO table |
| `dco_supply_ppm_per_mv X`, `dco_temp_ppm_per_c X` | DCO slopes. With `start_slope_ps_per_c` they come together or not at all. A file without them serves its own corner only, and the model fails at any other supply or temperature. |
| `start_latency CHANNEL CTLE_CODE SD_CODE S` | First upward zero crossing at the slicer inputs to the first rising edge of ck_d0, end to end on the preamble |
| `start_crossing CHANNEL CTLE_CODE S` | Wake edge leaving the transmitter to the first upward zero crossing at the slicer inputs, on the preamble from a steady 0 |
| `ctle_delay CHANNEL CTLE_CODE S` | Centre of the transient eye at the slicer inputs over bits 40 to 127 less the centre of the eye that the pulse gives over the same bits |
| `start_slope_ps_per_c X` | Start latency slope |
| `start_cycle K RATIO` | K = 1 to 40, period of ring cycle K after start in the whole receiver over the settled period of the DCO path at the same codes |
| `power_active W`, `power_sleep W`, `warmup S` | Supply power awake and asleep, and the warm-up time from SLEEP |

## Equations

Time t = 0 is the crossing of a burst's wake edge at the transmitter, and transmitted bit n starts at n·UI_tx. A transmitter offset of p ppm gives UI_tx = UI / (1 + p·10⁻⁶).

**Slicer inputs.** With b_n the transmitted bits, h the pulse at the CTLE code and d its `ctle_delay`,

v(t) = baseline + Σ_n b_n · h(t − d − n·UI_tx),

with h interpolated linearly between its samples and zero outside them. A code without a start latency can't be trained, and its eye is only ranked, so d is 0 there. The burst is 16 UI of 1010, then PRBS7 (x⁷ + x⁶ + 1) from state 1, as the bench transmitter sends with seed 1, and steady 0s before and after.

**Slicers.** Slicer k (d0 to d3, e0 to e3) decides 1 when

v(t_s) + o_ctle + o_k + c_k · trim_step + n > 0,

where o_k is drawn once from N(0, slicer_offset_sigma) and o_ctle from N(0, ctle_offset_sigma) with a fixed seed, c_k is the signed trim (bit 5 set is negative), and n is drawn from N(0, slicer_noise_rms) for every decision. A positive trim raises the input, as on the slicer schematic. While `cal` is high the first CTLE stage is off, so v and o_ctle drop out and calibration sees o_k alone. While `en_ctle` is low v and o_ctle drop out as well.

**Wake detector.** `fire = force + arm · (detection + fire)`. A burst that arrives while arm is high is detected at its start plus `start_crossing`, the first crossing measured on transistors. The linear v(t) would cross up to 80 ps sooner, because the CTLE sits compressed at the steady-0 level when the first edge comes. Outside a burst's first edge, detection is v(t) ≥ 0 while arm is high and fire low, so fire rises at once if the input is already positive when arm rises. The detector's own delay is inside the start latency, so fire is placed at the zero crossing itself.

**Ring.** The settled frequency is

f = f_table(band, code) · (1 + dco_supply_ppm_per_mv · 10⁻⁶ · ΔV_mV + dco_temp_ppm_per_c · 10⁻⁶ · ΔT),

with f_table linear in code between the measured points of the band and ΔV, ΔT taken from the corner's vdd and temp. The phase φ counts ring periods from the first rising edge of ck_d0, and dφ/dt = f / r_K in cycle K = ⌊φ⌋ + 1 for K ≤ 40 (the `start_cycle` ratios) and f after. The first edge of ck_d0 comes

t_start = t_fire + start_latency(channel, ctle_code, sd_code) + start_slope_ps_per_c · 10⁻¹² · ΔT

after fire, with the latency linear in sd_code between the measured codes. Data slicer k samples at φ = m + k/4 and edge slicer k at φ = m + k/4 + 1/8. Sinusoidal jitter A_pp/2 · UI · sin(2π f_sj t) and Gaussian jitter of σ_rj UI are added to each sampling instant. When fire falls the ring stops at the next whole period, before that ck_d0 edge, as the start gate holds stage 0. A ring start while `en_bias` is low, or sooner than `warmup` after it rose, is counted.

**Retimer and clk_div.** clk_div toggles on every ck_d0 edge while `en_clk` is high and is held low while it is low. dat and edg change 1.5 ns after each rising edge of clk_div and then hold the decisions of the two ring periods that began 4 ns and 2 ns before that edge, d0 to d3 of the earlier period in bits 0 to 3. The logic therefore reads at clk_div edge m the periods 2m − 4 and 2m − 3, as the retimer schematic delivers them.

**Reference clock.** ref_clk is 125 MHz, rising at 4 ns and every 8 ns after, and independent of the ring.

The simulator steps from event to event: reference edges, eighths of a ring period, ring starts and detections. The logic is evaluated after every input change and the analog side reacts to its outputs until both settle.

## Estimates

**Eye and phase.** `eye` builds v(t) on a 5 ps grid for bits 0 to 166 at the given CTLE code, with no offset, noise or jitter, and measures it with the lane's own `measure_eye` (bits 40 to 127, 100 phase bins, up to 16 UI of delay). The open-loop ring of the given codes starts `start_latency` after the measured first crossing, and `sampling_phases` compares the ck_d0 to ck_d3 edges with the eye centre at bits 40 and 127. Both are the definitions of `rudi_measure eye` and `phase`.

**Jitter tolerance.** `jtol` trains the lane on the Verilated logic with the slicer noise and offsets of its seed, then measures two figures at each offset. Sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter are added to every sampling instant, and DCO_BAND, DCO_CODE and SD_CODE are written back to the trained codes before every burst, so a burst never starts from codes that a failing one left. Note that CDR_FRACTION can be read but not written, so a burst starts from the fraction that the last one left, which moves the loaded code by up to half a fine step.

- `jtol_1mhz_uipp` (settled) is one burst of 102,000 bits a point. The loop settles over the first 2000 bits, and bits 2000 to 101,999 (50 µs, 50 jitter periods) are judged.
- `jtol_burst_1mhz_uipp` (in a burst) is judged on bits 40 to 1999 of 2000-bit bursts (1 µs) from the held codes after a wake, 16 bursts a point with the sinusoid's phase at bit 0 stepped by 22.5°. A point passes only if all 16 pass.

For each judged data sample the deterministic phase against the model eye centre, e_i, is recorded, and the estimate is

BER = 0.5 · mean_i [Q((w_r − e_i)/σ) + Q((w_l + e_i)/σ)], σ = 0.02 UI,

where w_l and w_r are the half-widths of the noise-free eye where it is open by at least 3 · ctle_offset_sigma + trim_step/2 + 7.03 · slicer_noise_rms either side of zero, and 0.5 is the transition density. A burst passes when no judged bit is wrong and the estimate is at most 10⁻¹². The amplitude rises by 0.1 UIpp to the first failure, then three halvings narrow the edge. Pass and fail need not be monotonic in amplitude, so two more points are run above the edge: the next 0.0125 UIpp step above the lowest failure that was not already run, and the next 0.1 UIpp step above the first failure. A pass there is reported on stderr and counted in `jtol_passes_above_failure`, and it never raises the figure, which stays the highest amplitude that passed below every failure. Each figure is the worst of the two offsets. The bits simulated are printed, and the error rate is an extrapolation from these bits, not a count.

**Burst energy.** `burst` trains the lane and then times one burst from SLEEP on the Verilated logic: the wake request, the warm-up, arm, a burst of 2040 bits whose wake edge reaches the detector 5 ns after arm rises (as in the lane deck), the sleep request once the word that carries the last bit has arrived, and the stop sequence. The awake time t_a runs from the rise to the fall of `en_bias`, which `en_ctle` follows and which outlasts every other enable. Bits 0 to 39 come before data must be correct, so the burst carries 2000 good bits (1 µs). With one such burst every 100 µs,

E = P_active · t_a + P_sleep · (100 µs − t_a),

and `burst_energy_ratio` is E / 2000 bits over P_active · UI. The timed burst must deliver every bit from bit 40 and reach SLEEP, otherwise `burst` fails. P_active is taken for the whole awake time, although the ring is stopped during the warm-up and the stop sequence.

## Assumptions

- The channel and CTLE are linear about the steady-0 level, apart from a fixed delay. The characterisation shows compression below about code 9, where the pulses overstate the eye.
- The CTLE delay and the ring's first cycles are measured at one start-delay code and at the DCO codes that the logic trains on the latency runs alone, and they are taken to hold at the final trained codes, which lie at most a few fine steps away.
- The DCO follows a code change at once, and its DAC settling is not modelled. The supply and temperature slopes are linear.
- The wake detector has no offset of its own, and its latency spread is inside the start latency.
- Slicer noise is white and independent from decision to decision. Slicer memory and metastability are not modelled.
- The pulse is characterised at 500 ps. At ±200 ppm only the bit spacing changes.

## Logic bench

`benches/logic_bench.sh` is the command bench `logic_bench`. It runs the reset test `tb/reset_tb.sv` and the directed testbenches of the logic (all but refresh_tb, each one case) in Icarus, then `build/bin/logic_bench` on `model/params/tt.txt`, `ss.txt` and `ff.txt`, and prints `failures` (failed cases of both), `cases_run` and `reset_unknown_outputs`. It exits non-zero when a file, a tool or a figure is missing. Each case prints its name, its notes and `PASS` or `FAIL` with every reason.

```
make
signoff sim signoff/rudi.toml logic_bench --corner tt
```

A lane is the Verilated logic and the model on the long channel with the mismatch of seed 1. The lanes at tt, ss and ff are trained once (FREQ and OFFSET at the first wake, then a first training burst of 8000 bits and bursts of 400 bits until `start_done`) and reused by the cases in the order below. Every burst is judged the same way: ARMED reached, RUN when the burst ends, SLEEP after the sleep request, every bit right from bit 40, which a word delivered with word_valid must carry, no ring start before the warm-up or without bias, no clock cut while the ring runs, and the PRBS checker locked with no error.

| Case | Lane | Passes when |
|---|---|---|
| reset_defaults | new, tt | enables, arm, force, cal and word_valid are low, the ring is stopped, and every register reads its documented reset value |
| register_access | new, tt | every writable register reads back 0x5555, 0xaaaa and 0xffff within its width, the code outputs follow, each trim reaches its own slicer, and STATUS ignores writes |
| frequency_acquisition | tt, ss, ff | freq_done is set, the settled DCO frequency at the acquired band and code is within half the local fine step plus 61 ppm of FREQ_TARGET, and the held frequency after the first training burst (DCO_CODE and CDR_FRACTION, averaged as the sigma-delta dithers them) is within 100 ppm |
| offset_calibration | tt, ss, ff | offset_done is set and every slicer's offset plus trim is within one trim step plus 3 sigma of noise |
| offset_out_of_range | new, tt | slicer e1 given 1.5 times the trim range is flagged alone in OFFSET_FLAGS and STATUS and left at −31, and the others calibrate |
| start_calibration | tt, ss, ff | training finishes with the start-delay code off its ends, and the sampling phase of bits 40 to 47 on the next burst is within 0.16 UI |
| train_request | new, tt | training asked for with CTRL train at the first wake after reset, and again on the trained lane, finishes and takes as many START bursts as the power-up training of the tt lane; asked for once more with START cancelled in CAL_PENDING and the trained code loaded, the code moves by at most two in two bursts and start_done stays low |
| burst_plus_200ppm, burst_minus_200ppm | tt | a 2000-bit burst at +200 and at −200 ppm passes |
| arm_timeout_idle | tt | with ARM_TIMEOUT 64 and an idle line, the lane is back in SLEEP with arm_timeout set, wake cleared, the ring never started and every code unchanged, the flag clears on a write, and the next burst passes |
| fire_before_timeout | tt | with the wake edge placed so that fire comes 0, 1, 2 and 3 reference cycles before the time-out, each either runs as a burst that passes or returns to SLEEP with arm_timeout set and the codes unchanged, with no clock cut, and the next burst passes |
| sleep_random_phase | tt | eight bursts with the sleep request 40 to 56 ns after the last bit pass, and the held DCO code stays within 16 of the trained one |
| temperature_step_ss, temperature_step_ff | ss, ff | a burst, a sleep across 3 °C (102 °C at ss, 3 °C at ff) and back, each followed by a burst that passes |
| long_sleep_drift | new, tt at 0 °C | after training at 0 °C the DCO restarts from the edge of the neighbouring band nearest the trained frequency, REFRESH_PERIOD is 1 and the refresh is on, and after each 150 µs sleep of a 0 to 105 °C drift in 3 °C steps a burst passes (36 bursts) |
| word_count | all bursts | WORD_COUNT is within one of the words delivered with word_valid, and a burst gets at least as many words as it has bits over 16; the latest first carried bit and first right bit over all bursts are printed |

The logic's fault `tests/faults/cdr_phase_sign.patch` must make the bench fail. Its `[[fault]]` entry rebuilds the bench with `make build/bin/logic_bench` in the patched copy.

## Results

`make test` runs `build/bin/test_link`, which checks the parameter reader on a good file and on files with a missing record, a garbled number, an unknown record, a short pulse and a start latency without its crossing or delay, the frequency-only reading, a pulse superposition with a known answer and the same wave under a CTLE delay, the transmitter pattern against `benches/tx.py`, the DCO frequency with its slopes, the ring's start cycles and start latency, the forced start without start records, the retimer window, the trim sign, the sinusoidal jitter at known sampling instants (amplitude, sign and phase), the Q function and the extrapolated error rate on known Gaussians, the eye opening at a margin, the amplitude search on a clean and a broken edge, the CTLE code choice in both orders and the burst energy of the budget, a file without the drift records at its own corner and away from it (both directions, and one slope alone), and it also runs `rudi_link` and `rudi_lane` on `model/params/tt.txt`: a frequency-only training on a copy without start records, a training from a code six steps below FREQ's that must hold that code at the first arm, and a timed burst with and without `--power-active`. All 30 pass.

The logic bench, `train`, `jtol` and the two plots need `model/params/tt.txt`, `ss.txt` and `ff.txt`. The committed files come from the link_model characterisation of commit 4027770: tt and ss from `make params`, ff from the same `signoff sim signoff/rudi.toml link_model --corner ff` run again on commit 86abe00 after the first timed out, each named in its first line. On them `signoff sim signoff/rudi.toml logic_bench --corner tt` gave failures = 0, cases_run = 28 and reset_unknown_outputs = 0. On the files before the start-path records, `tests/faults/cdr_phase_sign.patch` applied to a copy made the same bench give failures = 18. The two plots have not been made from them yet.

## Design notes

**Words before word_valid.** The first bursts were judged from bit 40 and failed by 64 bits each, because word_valid rose only with the CDR's release, about bit 60 to 75 of a burst. The logic now delivers words from the first full word after the ring starts. Bursts are aligned on their later half and judged from bit 40, and a burst whose first valid word comes after bit 40 fails.

**Training straight after reset.** Writing CTRL with train set at the first wake after reset toggled the start search token back to the value that start_cal had already served, so START ended after one burst without a search and left the code near 64. The case train_request showed it. The sequencer now sets the token only on entering ARMED, and the case passes.

**Sampling phase off the lane's by 0.1 UI.** The model fired at the first crossing of its linear wave, 60 ps (tt) to 79 ps (ss) before the transistor CTLE output crossed, placed its eye centre 25 to 30 ps before the transient eye's, and ran the ring's first cycles as the DCO path does, about 350 ppm faster than the ring in the whole receiver. The model now fires at `start_crossing`, delays its wave by `ctle_delay` and runs the first 40 cycles on the `start_cycle` ratios of the whole receiver, all measured on transistors by the characterisation. Lane bench, Failures met, gives the runs and figures.

**Underflow in a parameter.** A pulse sample of −1.5·10⁻³⁰⁸ made strtod report a range error, and the reader refused the file. Underflow now reads as the tiny number, and only an overflow fails.
