# Lane measurements

`rudi_measure` turns the `wrdata` waveforms of the transistor decks and the transmitter's bit files into the figures that the benches report. Each result is a `name = number` line on stdout, and a subcommand that fails prints nothing there.

| Subcommands | Use | Source |
|---|---|---|
| `words`, `align`, `eye`, `phase` | Received bits, alignment, eye, sampling phase | `model/measure.cpp` |
| `pulse`, `linear-eye` | Pulse response and the linear PRBS7 eye built from it | `model/pulse.cpp` |
| `start-latency`, `arrival`, `model-error`, `eye-shift`, `ring-cycles` | Start path, wake edge arrival, model against lane, `ctle_delay` and `start_cycle` records | `model/start_path.cpp`, `model/lane_compare.cpp` |
| `start-model` | The model's start latency from a parameter file, against the transistors with `--transistors` | `model/start_model.cpp` |
| `offset`, `trim`, `thresholds`, `stats` | Slicer offset, trim and memory, mismatch statistics | `model/offset_measure.cpp` |
| `frequency`, `phase-frequency`, `phase-spacing`, `cycles`, `ppm`, `latency`, `edgefit`, `settle`, `average`, `slope` | Clocks, settling and supply power on the DCO path | `model/clock_measure.cpp` |
| `pulse-widths` | Clock pulses and runts after a stop | `model/pulse_width.cpp` |

`rudi_measure --help` prints the options of every subcommand. `make` builds the tool into `build/bin/rudi_measure`, and `make test` runs its g++ tests, ending with `N passed, M failed`. A failing case named in `tests/known_misses.txt` is printed as a listed miss and does not fail the run.

| Exit code | Meaning |
|---|---|
| 0 | All results printed |
| 1 | Internal error |
| 2 | Bad argument or input file |
| 3 | The input was read, but the measurement cannot be made (bit not captured, no clock edge, wave too short) |

A bench must treat any exit code other than 0 as a failed check.

## Input files

A waveform file is the output of `wrdata` with `wr_vecnames` unset, with the time column repeated before each value. A file that is missing, empty or malformed, or that has the wrong number of vectors for its role, is rejected with a message that names the file and the line (`wave.txt:812: time does not increase`).

A bit file holds only `0`, `1` and whitespace. Sent bit n is the bit of UI n, counted from the wake edge. A clock threshold defaults to half of the clock's maximum.

## Bits and eye

```
rudi_measure words --clock CLK.txt --data D.txt [--threshold V] [--bits-per-word 8] [--out BITS.txt]
rudi_measure align --sent SENT.txt --received RX.txt --first 40 --last 127 [--max-offset 400] [--invert-check]
rudi_measure eye --wave V.txt --sent SENT.txt --t-wake T --ui 5e-10 --first 40 --last 127 [--bins 100] [--max-delay-ui 40]
rudi_measure phase --clock CK.txt --t-wake T --ui 5e-10 --delay D --centre C --bits 40,127 [--threshold V]
```

`words` reads `d0` to `d7` at every rising crossing of `clk_div`, d0 first. `align` keeps the latency L within ±max-offset with the most matches over sent bits first to last (a tie goes to the smallest |L|), and fails with `bit LAST was not captured` when no latency covers bit last. A stream cut short before the true latency is still aligned at a wrong one, so check `latency_bits` against the expected delay. `align` prints `bits_matched`, `bits_compared`, `bit_errors`, `latency_bits` and `first_good_ui`, the smallest n from which every sent bit up to last matches (last + 1 when bit last is wrong). `--invert-check` adds the matches of the complemented stream, to diagnose a polarity swap.

`eye` takes the differential voltage at the slicer inputs. The wave of sent bit n is the window from t_wake + delay + n·UI to one UI later, divided into phase bins. The delay starts at the greatest correlation with the sent bits, and the window is then moved to centre the eye, up to 10 times and never more than half a UI, because the correlation peak of a channel with a long tail lies late in the bit. In each bin, low1 is the lowest value over the 1 bits and high0 the highest over the 0 bits, at the bin centre and at every stored sample inside it, and the bin is open when low1 > 0 and high0 < 0. `eye_height_mv` is the greatest low1 − high0, negative for a closed eye, and `eye_width_ui` the length of the run of open bins that holds the tallest bin. `eye_delay_s` and `eye_centre_ui` give the final delay and the middle of that run.

`phase` takes the clock edge (of `ck_d0` to `ck_d3`) nearest to t_wake + D + (n + C)·UI for each listed bit n, with `eye_delay_s` as D and `eye_centre_ui` as C, and prints `sampling_phase_bit<n>_ui`, positive when the clock is late.

## Pulse and linear eye

```
rudi_measure pulse (--ac AC.txt --pair K | --tran V.txt --t-edge T) --out PULSE.txt [--ui 5e-10] [--edge 6e-11] [--amplitude 2] [--step 3.125e-11] [--trim 0] [--tail-limit 0.01]
rudi_measure linear-eye --pulse PULSE.txt [--reference PULSE.txt] [--ui 5e-10] [--bins 128] [--baseline V]
```

With `--ac`, the evenly spaced sweep from 0 Hz is multiplied by the spectrum of a trapezoid one UI long and transformed back, with time 0 at the middle of the transmitter's rising edge. It fails when the last UI of the period exceeds `tail-limit` of the peak, where the response wraps round. With `--tran` a transient is resampled from `t-edge`. `linear-eye` superposes the pulse over a repeating PRBS7 and prints `eye_height_v`, `eye_width_ui`, `eye_centre_s` and `eye_baseline_v`, with `--reference` also the errors in percent against a second pulse.

## Start path and model comparison

```
rudi_measure start-latency --wave V.txt --clock CK.txt --after T [--threshold V]
rudi_measure arrival --wave W.txt --idle-end T [--vector 0] [--rise 0.1] [--swing-vectors 1,2..]
rudi_measure model-error --model-eye MV,UI --lane-eye MV,UI --model-phases P1,P2.. --lane-phases P1,P2..
```

`start-latency` prints `start_latency_s` from the first rising zero crossing of the slicer input after `after` to the next rising edge of `ck_d0`, and fails when the clock rises before the crossing. `arrival` places the wake edge at the pad and gives the swing of each listed vector before it. `model-error` prints `model_eye_height_error_pct` and `model_eye_width_error_pct`, abs(model − lane)/lane × 100, and `model_phase_error_ui`, the largest abs(model − lane) over the listed bits.

## Slicer decisions

```
rudi_measure offset --wave OFFSET.txt [--per-step 4] [--read-delay 1e-9] [--input-lead 5e-11] [--guard 5e-4] [--max-gap 6e-4] [--threshold V] [--search-only]
rudi_measure thresholds --wave TRIM.txt [--read-delay 1e-9] [--input-lead 5e-11] [--guard 5e-4] [--max-gap 6e-4] [--threshold V]
rudi_measure trim --clock CLK.txt --slicers Q0.txt,Q1.txt --trims 0,3 --ramp FROM,TO --tstop T [--read-delay 9e-10]
rudi_measure stats --values VALUES.txt
```

An offset record holds clk, the differential input, q, a step marker (0 for the calibration's search) and trim5 to trim0. A decision's input is taken `--input-lead` before the clock edge and its value is q `--read-delay` after it, which must be below 20% or above 80%. The first decision is dropped.

For a set of decisions, L is the lowest input that gave a 1 and H the highest input that gave a 0. The offset is max(|L|, |H|), the centre (L + H)/2, and the memory max(0, H − L). The measurement fails when there is no 0 at least `--guard` below the band or no 1 at least `--guard` above it, or when two neighbouring inputs near the band are more than `--max-gap` apart.

`offset` first replays the calibration on the decisions marked 0, in runs of `--per-step` decisions from trim 0, one code a run against the first run's majority sign, and fails when the record strays from the replay. It prints `offset_raw_mv`, `offset_trimmed_mv`, the memories and signed centres, `trim_code` and `trim_out_of_range`, or with `--search-only` the replay alone. `thresholds` reads trims 0, +31 and −31 and prints `trim_step_mv` and `trim_range_mv`, the smaller reach of full scale. `stats` prints `count`, `mean`, `sigma` (with n − 1) and `worst`.

## Clocks and settling

`frequency` fits a line through the edge times of each window and prints `frequency_hz_K`, `edges_K` and `drift_ppm_K`. `phase-frequency` fits one period to N phases together, each with its own offset, so a fixed skew does not bias the period. `phase-spacing` takes the vectors of a file, in order, as phases placed k/N of a period after the first. For each window it gives the offset of largest magnitude over every cycle and phase (`error_ps_K`, positive when late), the phase that has it and the fitted period, and `error_ps_magnitude` is the largest over the windows. Each place is matched to the nearest edge of its phase, so a swapped or missing phase shows as an offset of at least an Nth of a period or fails. `cycles` gives the first N periods over the settled one, `ppm` the error of N cycles against a reference, and `latency` the first clock edge after an input crossing. `settle` gives the time to the last crossing out of ±B ppm around the reference's mean, with `settled` 0, and the time a lower bound, when the last sample is still outside. `average` integrates a wave, and `slope` gives the slope and the same in ppm of Y1. Judge a figure against a lone maximum from a `_magnitude` result, because a signed error would meet the maximum by its sign alone.

`pulse-widths` treats every listed vector as a clock that switches at 70% and 30% of the supply, timed at 50%, and counts an excursion that turns back between those levels as a runt. It prints the narrowest and median pulses, `narrowest_ratio` against the clock's own median, `runts` and `final_levels`.

## Tests

The g++ tests check every subcommand on signals with a known answer, tight enough to catch a factor of 2, a swapped edge or a sign. Wherever a subcommand picks a worst, they give unequal values in both orders, and every subcommand must fail on missing, garbled and malformed inputs. Test eye_long_tail covers the repeated eye window, which gives 0.99 UI and 943.7 mV on a two-pole RC wave against a 944.3 mV brute-force check.
