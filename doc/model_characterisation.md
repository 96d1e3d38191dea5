# Link model characterisation

The link model simulates the lane bit by bit from a parameter file for each corner. `benches/characterise.py` measures the analog part of that file on the transistor schematics at one corner: the pulse response of channel and CTLE at every CTLE code, the steady-0 level at the slicer inputs, the noise at the slicer inputs, the start latency of the whole start path on the real preamble, and the supply power of the running lane. It merges the records that other benches measure (the DCO table, the DCO and start-path slopes, the first ring cycles, the offsets, the sleep power and the warm-up) and writes `params.txt` in its run folder. Every record is listed under Records below.

Every figure on this page comes from the transistor schematic (no block is drawn yet) and names the run that made it.

## Running it

The characterisation is the first step of `benches/lane.sh`. The link_model bench runs it with the DCO records of `benches/dco_path.py`, the offset records of `benches/offset_params.py` and the SLEEP power, trains the logic, and writes the complete parameter file `params_settled.txt` in its run folder:

```
make                                                  # builds the tools
signoff sim signoff/rudi.toml link_model --corner tt
make params                                           # tt, ss and ff in parallel
```

`make params` runs link_model at tt, ss and ff in parallel and copies each run's `params_settled.txt` to `model/params/CORNER.txt` behind a first line that names the command, the corner and the tree (`git describe --always --dirty`). The target fails when a corner writes no file. The command bench `characterise` still runs the characterisation of this note alone, but without the DCO and offset records it writes only `params.partial.txt`, and its start path now needs the DCO records first, so it fails on its own. It is kept for the runs recorded below.

The lane benches and link_model characterise in two steps. The latency runs at the DCO records' anchor give a first file, `params_first.txt`, whose CTLE delay is 0 and whose ring runs at its settled period from the first cycle, because the DCO records time no first cycles. The logic trains on it only to find its DCO codes. Each trained band and code is then measured on the DCO path from its own operating point, and the logic trains again until the trained code is a measured point, with at most four points in all. The start path then runs at that point and at the start-delay code of the first training, `params.txt` is written with its records, and the logic trains once more on `params_settled.txt`, which holds the measured points too. Where that training moves the DCO code or the start-delay code, the start path runs once more at the new codes and the logic trains again, so the lane normally runs at exactly the codes of the last start path. Where the last training goes back to the codes of an earlier start path, that run's records are taken again from the store, so the model and the lane still share the codes of one start path. Note that `params_first.txt` must never be used outside this search.

Each run uses at most two ngspice processes at once. The bench prints its figures as `name = number` and its progress, with the CPU time of every ngspice run, on stderr.

## Decks

All decks include the corner header, the netlist and the hierarchy files that signoff supplies, drive every logic input through a kit standard cell and load the CTLE as in the top: a `slicer_bank` with its clocks low, a `wakedet`, the DAC's bias input and the 22.5 fF wire estimate on each output.

| Deck | Contents | Analysis |
|---|---|---|
| `ac_long`, `ac_short` | Transmitter source (50 Ω a side, 1.2 V common mode), one channel, rx_term, bias and the loaded CTLE, with the four code bits driven through `sky130_fd_sc_hd__buf_2` from sources that `alter` sets | For each of the 16 codes: an operating point with the transmitter at a steady 0 (0.7 V and 1.7 V open circuit), then `ac lin 257 0 8G` at the balanced common mode with 1 V open-circuit differential |
| `pulse_tran` | As `ac_long` at the chosen code, the transmitter sending one 1 amid 0s with 60 ps edges | Transient to the end of the AC pulse, 10 ps maximum step, at tt only |
| `noise` | As `ac_long` at the chosen code | `.noise` of v(outp, outn) from 1 MHz to 20 GHz, without KLU |
| `dco_b*_c*` | The lane bench's DCO deck, bias, DAC, ring and clkbuf with loaded clocks | The lane bench's band and code search for 500 MHz |
| `start_long_sd32`, `start_long_sd96` | The lane deck: transmitter with the preamble and PRBS7, long channel, the whole `rudi_rx` top at the chosen CTLE code, the band of the DCO records' anchor at four codes above it and trim 0 | Transient from the operating point with en_clk and arm low. en_clk rises at 1 ns, arm at 2 ns, and the wake edge reaches the receiver at least 5.5 ns after arm. Both runs stop one cycle after the first ck_d0 edge. They serve the first training only. |
| `start_long_sdS`, `start_long_sdF` | The same deck at the band and code of the trained point, S the start-delay code of the first training and F the farther of 32 and 96 | The run at S goes on past bit 127 at the slicer inputs and the ring's 40th cycle, the run at F stops one cycle after the first ck_d0 edge |
| `dco_bB_cC` | The DCO-path deck of `benches/dco_path.py` at band B and code C | Transient from the operating point with the codes held, started through the wakedet input at 4 ns, the frequency of ck_d0 read from 24 to 32 ns |

The two AC decks run in parallel, and so do the two start-path decks. Each AC deck holds one channel copy and takes under 1 GB (0.82 GB at ss), because the codes are stepped by `alter` and every analysis is destroyed once written.

## Records

| Record | How it is measured |
|---|---|
| `corner`, `vdd`, `temp`, `ui` | From the corner that signoff gives the run |
| `pulse CHANNEL CODE ...` | `rudi_measure pulse` on the AC response of `ac_CHANNEL` at the code, for a trapezoid of 2 V open-circuit differential (a transmitted 1 amid 0s), one UI long with 60 ps edges, sampled every UI/16, trimmed to one UI either side of the samples above 0.1% of the peak and scaled by the code's large-signal gain (see Large-signal gain) |
| `baseline CHANNEL CODE` | v(outp) − v(outn) at the operating point with the transmitter at a steady 0 |
| `slicer_noise_rms` | Output noise of v(outp, outn) of the `noise` deck, integrated from 1 MHz to 20 GHz |
| `start_latency long CODE SD` | `rudi_measure start-latency` on `start_long_sdSD` at the trained point, from the first upward zero crossing of v(ctlep, ctlen) after 3 ns to the first rising edge of ck_d0 through vdd/2 |
| `start_crossing long CODE` | The same crossing, less the instant the wake edge leaves the transmitter. Both runs must agree within 1 ps. |
| `ctle_delay long CODE` | `rudi_measure eye-shift` on v(ctlep, ctlen) of the long run `start_long_sdS`: the centre of its eye over bits 40 to 127 less the centre of the eye of the pulse and baseline at the code over the same bits, each measured as `rudi_measure eye` measures the lane |
| `start_cycle` | `rudi_measure ring-cycles` on ck_d0 of `start_long_sdS`: the period of each of the 40 cycles from the first edge, times the frequency of the trained point on the DCO path. The ratios are taken as soon as the run ends, so a piece read from the characterisation store holds them. |
| `power_active` | `rudi_measure average` of the summed supply power of the seven block supplies of `rudi_rx` in `start_long_sdS`, over one ring period from 1 ns after the first ck_d0 edge |
| `dco`, `dco_supply_ppm_per_mv`, `dco_temp_ppm_per_c`, `start_slope_ps_per_c` | From the DCO-path benches, merged by calling `param_records(lane)` in every bench module that defines it. Their `start_cycle` records are dropped, because the ring's first cycles in the whole receiver replace them. The trained points of `dco_bB_cC` are added, and the one where the start path ran is the first `dco` record of the file. |
| `slicer_offset_sigma`, `slicer_trim_step`, `slicer_trim_range`, `ctle_offset_sigma` | From the offset benches, merged the same way |
| `power_sleep`, `warmup` | From the sleep bench, merged the same way |

A scalar record is written under a comment line that names its source. The writer knows every record of the format and refuses to write `params.txt` while any of them is missing, so the model never runs on a guessed number.

The pulse and baseline together give the slicer input for any bit pattern as the baseline plus the sum of the pulse over the transmitted 1s. The chosen code of each channel is the one with the tallest linear eye (`rudi_measure linear-eye`, ties to the wider eye), and the start path, the noise and the transient check use the long channel's. The linear eye is taken on the scaled pulse.

## Results

Each column is one run of `make params` (`signoff sim signoff/rudi.toml characterise --corner C` for C = tt, ss, ff), on the schematic. None of them wrote `params.txt`, because the records of the DCO-path, offset and sleep benches are still missing, and the measured records are in `build/params/CORNER.partial.txt`.

| Figure (schematic) | tt | ss | ff |
|---|---|---|---|
| Chosen long-channel CTLE code | 10 | 9 | 12 |
| Its linear eye, from the AC pulse | 512 mV, 0.867 UI | 753 mV, 0.883 UI | 367 mV, 0.898 UI |
| Its steady-0 level at the slicer inputs | −428 mV | −507 mV | −298 mV |
| Chosen short-channel CTLE code | 0 | 2 | 0 |
| `slicer_noise_rms` | 1.082 mV | 1.284 mV | 1.079 mV |
| DCO band and code used for the start path | 7, 476 (499.98 MHz) | 9, 363 (499.98 MHz) | 5, 359 (499.98 MHz) |
| `start_latency` at start-delay code 32 | 4051 ps | 4720 ps | 3594 ps |
| `start_latency` at start-delay code 96 | 4721 ps | 5667 ps | 4157 ps |
| `power_active` | 6.60 mW | 5.65 mW | 7.93 mW |
| CPU of the whole run | 448 s | 394 s | 435 s |

The start latency runs from the first upward zero crossing at the slicer inputs to the first rising edge of ck_d0. It holds the wake detector, the start delay, the ring's first cycle and the clock buffer, and at tt it is about 4 ns. Between codes 32 and 96 it grows by 670 ps at tt, 946 ps at ss and 563 ps at ff.

## Large-signal gain

The AC response is taken at the balanced operating point, so on its own it ignores the limiting of the CTLE at the transmitter's real swing. Each pulse is therefore scaled by the large-signal gain of its code: the measured steady-0 level (the `baseline` record) over the steady-0 level that the small-signal response gives, which is half the 2 V open-circuit step times the response at 0 Hz. `rudi_measure pulse --steady-level V` computes the gain, prints it as `large_signal_gain` and scales every sample. It refuses a steady-0 level at or above the balanced level, a response at 0 Hz that is not real and positive, and a gain outside 0.2 to 1.25, because such a gain means that the level and the response come from different decks, codes or units.

The model stays a linear superposition of recorded pulses, so its eye height scales by exactly the gain, and the scaled pulse's cursors add up to the measured swing between steady 0 and steady 1. Both the AC deck and the steady-0 operating point are run at every corner, so the gain costs no extra simulation.

The gain was checked against single transient pulses from a steady 0 (a copy of the `pulse_tran` deck, 10 ps maximum step) on the long channel at ss, on the netlist of commit 4377ba7:

| Code (schematic, ss, long channel) | Small-signal peak | Large-signal gain | Scaled peak | Transient peak | Transient over small-signal peak |
|---|---|---|---|---|---|
| 5 | 1071.0 mV | 0.709 | 758.9 mV | 759.7 mV | 0.709 |
| 9 | 972.2 mV | 0.871 | 846.4 mV | 857.2 mV | 0.882 |
| 12 | 906.4 mV | 0.956 | 867.0 mV | 844.0 mV | 0.931 |

The compression of the main cursor follows the compression of the steady levels within 3% from code 5 to code 12. The tall linear eyes of the low codes shrink most, so the chosen code can move up by one.

Applied to the parameter files of lane_long at commit 4377ba7 (`build/bin/rudi_link eye` at the lane's trained codes), the gain gives these model eyes against the transistor lane:

| Figure (schematic, lane_long at commit 4377ba7) | tt, code 10 | ss, code 9 | ff, code 12 |
|---|---|---|---|
| Large-signal gain | 0.917 | 0.871 | 0.970 |
| Lane eye | 471.5 mV, 0.88 UI | 698.9 mV, 0.90 UI | 376.5 mV, 0.90 UI |
| Model eye, small-signal pulse | 537.2 mV, 0.82 UI | 848.9 mV, 0.80 UI | 389.4 mV, 0.87 UI |
| Model eye, scaled pulse | 492.8 mV, 0.89 UI | 737.8 mV, 0.90 UI | 377.8 mV, 0.92 UI |
| Height error, scaled pulse | 4.5% | 5.6% | 0.3% |

With the scaled pulses the characterisation chooses code 11 at tt and code 10 at ss, one above the codes of the small-signal pulses, and code 12 at ff as before. The lane trains to them. The columns below are `signoff sim signoff/rudi.toml lane_long --corner C` on the schematic, with the benches and model of commit 93cf796:

| Figure (schematic, lane_long) | tt | ss | ff |
|---|---|---|---|
| Trained codes (CTLE, DCO band and code, start delay) | 11, 8, 578, 51 | 10, 12, 540, 61 | 12, 3, 528, 57 |
| Large-signal gain of the trained code | 0.940 | 0.903 | 0.970 |
| Lane eye | 521.0 mV, 0.92 UI | 758.9 mV, 0.90 UI | 376.5 mV, 0.90 UI |
| Model eye | 505.0 mV, 0.92 UI | 729.7 mV, 0.89 UI | 377.8 mV, 0.92 UI |
| `model_eye_height_error_pct`, `model_eye_width_error_pct` | 3.07, 0.00 | 3.84, 1.11 | 0.35, 2.22 |
| `model_phase_error_ui` | 0.064 | 0.011 | 0.037 |
| CPU of the CTLE responses | 90.5 s | 62.2 s | 106.0 s |
| `cpu_s` of the whole bench | 2163 | 2065 | 2640 |

Each lane run simulated 159 to 160 UI and judged 88 bits (bits 40 to 127) with no error.

On the short channel the tallest small-signal eye was at code 0, where the pulse overstated the real swing by almost a factor of 2. With the scaled pulses `signoff sim signoff/rudi.toml lane_short --corner tt`, with the same benches and model, chose code 5 (1000.4 mV against 1000.0 mV at code 4) and trained to band 8 code 578 and start delay 55. Its lane eye was 1084.6 mV and 0.97 UI against a model eye of 1019.3 mV and 0.98 UI, so `model_eye_height_error_pct` was 6.02 and `model_eye_width_error_pct` 1.03, against 42.04 and 34.74 at code 0 in the lane_short run of commit 4377ba7. The run judged 88 bits with no error, and `model_phase_error_ui` was 0.053.

The transient check (`RUDI_CHARACTERISE_CHECK=yes`) still compares the recorded pulse of the chosen code with a transient pulse through the same deck.

The gain shows how far each code is in compression. It falls from about 1 at code 15 to between 0.52 and 0.63 at code 0, where the small-signal steady-0 level is about twice the measured one. The figures below come from the AC decks and operating points of lane_long and lane_short at commit 4377ba7, on the schematic:

| Code | Long, tt | Long, ss | Long, ff | Short, tt |
|---|---|---|---|---|
| 0 | 0.566 | 0.521 | 0.629 | 0.547 |
| 3 | 0.667 | 0.621 | 0.734 | 0.648 |
| 6 | 0.789 | 0.754 | 0.840 | 0.773 |
| 9 | 0.890 | 0.871 | 0.921 | 0.881 |
| 10 | 0.917 | 0.903 | 0.940 | 0.910 |
| 12 | 0.959 | 0.956 | 0.970 | 0.956 |
| 15 | 1.000 | 1.018 | 0.998 | 1.000 |

## Noise

The noise record is the output noise at the slicer inputs from the `.noise` run: the thermal noise of the transmitter's source resistors, the channel, the termination and the CTLE, shaped by the CTLE at its chosen code and loaded by the slicers in reset. It is integrated from 1 MHz to 20 GHz, beyond the CTLE's own bandwidth, because a slicer samples within a few tens of picoseconds and so sees nearly all of the noise at its inputs. At tt on the long channel at code 10 it is 1.08 mV rms.

The slicer's own input-referred noise is not in the record. ngspice has no periodic noise analysis and no device noise in a transient, and the noise analysis of a slicer with its clock held high is taken at a latched operating point (integrating nodes at 18 mV, input pair in triode), which says nothing about the integration phase.

## Cost

CPU seconds of each step at tt, from `signoff sim signoff/rudi.toml characterise --corner tt` (ngspice and `rudi_measure`):

| Step | CPU (s) |
|---|---|
| CTLE responses, 16 codes on two channels | 124 |
| Transient check (tt only) | 61 |
| Noise | 7 |
| DCO band and code for the start path (lane bench search, 7 runs) | 100 |
| Start path, two runs | 156 |
| In all | 448 |

The CTLE responses took 138 s at ss and 190 s at ff. Without the transient check and the DCO search, which the DCO table of the DCO-path benches will replace, a corner costs about 290 CPU seconds at tt, 300 at ss and 350 at ff, against the 5 CPU minutes planned.

The start-path run at code 32 now goes on through bit 127 and 40 ring cycles, about 97 ns instead of 18 ns. In lane_long at tt (commit d476660) the start path took 570 CPU seconds instead of 182, of which the long run took about 480.

With the start path at the trained point, lane_long at tt on an empty store (`signoff sim signoff/rudi.toml lane_long --corner tt`, commit 92f50b4) spent its CPU as below, against the CI run of commit 4377ba7.

| Step of lane_long tt | Commit 4377ba7 (s) | Commit 92f50b4 (s) |
|---|---|---|
| DCO records, survey and search bands | 641 | 717 |
| CTLE responses and noise | 98 | 112 |
| Latency runs for the first training (two runs of about 18 ns) | | 190 |
| Start path with the phase records (one run through the ring's 40th cycle and one short run) | 563 | 578 |
| Trained table: three codes after an 80 ns settle, now one point a round from 24 to 32 ns | 214 | 139 (two rounds) |
| Offset records, SLEEP power, trainings | 125 | 154 |
| Lane deck and its measurements | 415 | 443 |
| In all | 2056 | 2333 |

The trained table costs 70 s a round instead of 214 s, but the latency runs of the first training add 190 s a channel and corner, and a second start path where the last training moves the codes adds about 580 s. The machine was shared by other runs, so the CPU figures of the two commits differ by about 10% on the same step.

## Design notes

**Pulses at half height.** The first run passed the open-circuit swing of one side (1 V) as the pulse amplitude, so every pulse was half its real height. The transient check showed it at once (peak −46%, eye height −50%). The open-circuit differential step of a transmitted 1 is twice the swing of one side, 2 V, and the script now says so by name.

**Start path moved off code 512.** At the DCO anchor, code 512, the ring in the whole receiver slowed by about 1000 ppm at the start and took more than 40 cycles to recover, unlike the trained codes and unlike the DCO path at the same code. Its first cycles would have given the model a drift that the lane does not have. The latency runs of the first training still run at code 516, where a copy of the same deck settles as the lane does, while the start path of the final records runs at the trained point (see Lane bench, Failures met).

**Slicer noise from a held clock.** A noise analysis of one slicer with its clock tied high gave 47 mV rms input-referred to 10 GHz. Its operating point is the latched state, not the integration, so the approach was dropped and the record holds the noise at the slicer inputs alone.

**Small-signal pulse in compression.** The model eye was 21.5% taller than the lane's at ss (lane_long at commit 4377ba7), because the AC pulse carries the CTLE's small-signal gain where the lane drives it into compression. A transient pulse from a steady 0 at every code was tried first. On the long channel at ss it took 53 CPU seconds a code at a 10 ps maximum step, against about 120 s allowed for all 16 codes, and a 31 ps step still erred by up to 36 mV. Its model eye at code 9 was 785.9 mV against the lane's 698.9 mV, because a pulse that starts from the steady-0 level holds only the CTLE's recovery from that rail, and superposed it put the zeros after a run of ones about 100 mV below the lane's. The pulse is now the AC one scaled by the large-signal gain, which is symmetric and needs no extra run.

**Files of another run's folder.** The CI run of commit 550b183 failed at tt in lane_long and link_model with `pulse_long_c10.txt: cannot be opened`. lane_short had started first and made the corner's CTLE responses in its own folder, and the start path of the two other benches, which read those responses from the store, looked for the chosen pulse in their own folder. The same CI run of commit 4377ba7 had passed only because lane_long happened to make the responses itself. The start path now writes the chosen pulse from its record into its own folder before it measures the eye shift, and the ring's first cycles are measured when the start path runs, so no stored piece names a file of another run.
