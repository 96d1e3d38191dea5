# Lane measurements

`rudi_measure` turns the waveforms of a lane simulation into the figures that the lane benches report. It reads the text files that ngspice writes with `wrdata` and the bit files of the transmitter, and it has these subcommands. `words` rebuilds the received bit stream from the retimer outputs, `align` compares it with the bits that were sent, `eye` measures the eye at the slicer inputs and `phase` gives the sampling phase of the data-slicer clocks. For the characterisation that feeds the link model, `pulse` turns an AC response into a sampled pulse response, `linear-eye` builds the eye of a repeating PRBS7 from a pulse, `start-latency` measures the start path, and `average` gives the mean of a waveform over a window. `offset`, `trim` and `thresholds` measure slicer offsets from the slicer's decisions, and `stats` summarises mismatch samples. `model-error` compares the link model's eye and sampling phase with the lane's, and `arrival` finds the wake edge at the receiver and the swing of the start-up signals before it. For the DCO path, `frequency`, `phase-frequency`, `cycles`, `ppm`, `latency`, `edgefit`, `settle`, `average` and `slope` measure clocks, settling and supply power (see Clock and settling measurements). The lane measurements are in `model/measure.cpp`, the pulse and linear eye in `model/pulse.cpp`, the start path in `model/start_path.cpp`, the offset measurements in `model/offset_measure.cpp`, the clock measurements in `model/clock_measure.cpp`, and the command line is in `model/rudi_measure.cpp`.

Every result is printed on stdout as a `name = number` line. Progress goes to stderr. When a subcommand fails, nothing is printed on stdout.

## Building and testing

You build the tool and its tests with `make`, or with these lines from the project root:

```
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/pulse.cpp model/start_path.cpp model/offset_measure.cpp model/clock_measure.cpp model/lane_compare.cpp model/rudi_measure.cpp -o build/bin/rudi_measure
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/pulse.cpp model/start_path.cpp model/offset_measure.cpp model/clock_measure.cpp model/lane_compare.cpp tests/test_measure.cpp -o build/bin/test_measure
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/pulse.cpp model/start_path.cpp model/offset_measure.cpp model/clock_measure.cpp model/lane_compare.cpp tests/test_pulse.cpp -o build/bin/test_pulse
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/pulse.cpp model/start_path.cpp model/offset_measure.cpp model/clock_measure.cpp model/lane_compare.cpp tests/test_offset.cpp -o build/bin/test_offset
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/pulse.cpp model/start_path.cpp model/offset_measure.cpp model/clock_measure.cpp model/lane_compare.cpp tests/test_clock_measure.cpp -o build/bin/test_clock_measure
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/pulse.cpp model/start_path.cpp model/offset_measure.cpp model/clock_measure.cpp model/lane_compare.cpp tests/test_lane_compare.cpp -o build/bin/test_lane_compare
```

`make test` runs `build/bin/test_measure`, `build/bin/test_pulse`, `build/bin/test_offset`, `build/bin/test_clock_measure` and `build/bin/test_lane_compare` from the project root. `test_pulse` writes under `build/test_pulse/` and prints its cases in the same way, without a list of known misses. The offset tests write only under `build/test_offset/`. The tests read `tests/cases/`, write only under `build/test_measure/`, and run the built tool for the command-line cases, so the tool must be built first. Each case prints one line as it runs, and the last line is `N passed, M failed`. A case named in `tests/known_misses.txt` that fails is printed as a listed miss and does not fail the run. The exit code is 0 only when no other case has failed.

## Input files

A waveform file is the output of an ngspice `wrdata` command with `wr_vecnames` unset. Each line holds whitespace-separated numbers. For one vector there are two columns (time in seconds and value). For several vectors ngspice repeats the time column before each value, so the columns are t v1 t v2 t v3 and so on. The first time column is used, and every repeated time column must agree with it to 1 part in 10^12.

A file is rejected when it is missing or empty, holds a token that is not a finite number (`nan` included), has an odd number of columns or a line whose column count differs from the first line, has fewer than two time points, has a time that does not increase from the line before, or has the wrong number of vectors for its role. The message names the file and the line, as in `wave.txt:812: time does not increase`.

A bit file holds only the characters `0` and `1`. Whitespace and line breaks are ignored, and any other character is an error. The transmitter's `sent_bits.txt` and the output of `words --out` are bit files. Sent bit n is the bit of UI n, counted from the wake edge.

## words

```
rudi_measure words --clock CLK.txt --data D.txt [--threshold V] [--bits-per-word 8] [--out BITS.txt]
```

`CLK.txt` holds `clk_div` and `D.txt` holds `d0` to `d7`, in that order. At every rising crossing of the clock through the threshold after t = 0, each data vector is read at the crossing instant by linear interpolation and taken as 1 when it is above the threshold. The bits of one edge are emitted as d0, d1 up to d7, so the earliest bit of each word comes first, and the words follow in time order. The bits are written to `BITS.txt` as one line.

| Option | Default | Meaning |
|---|---|---|
| `--threshold` | half of the clock's maximum | Decision level for the clock and the data, in volts |
| `--bits-per-word` | 8 | Number of data vectors, which `D.txt` must match |
| `--out` | none | Bit file to write |

A rising crossing is a sample below the threshold followed by one at or above it, placed by linear interpolation between the two. A clock that is already high at t = 0 gives no word there. The subcommand fails when the clock never rises through the threshold or when an edge lies outside the time span of `D.txt`.

| Result | Meaning |
|---|---|
| `words` | Number of words captured |

## align

```
rudi_measure align --sent SENT.txt --received RX.txt --first 40 --last 127 [--max-offset 400] [--invert-check]
```

`align` finds the latency L at which received bit i corresponds to sent bit i − L. It tries every L within ±max-offset for which all sent bits from `first` to `last` fall inside the received stream, and it keeps the one with the most matches over those bits. A tie goes to the smallest |L|, and at equal |L| to the positive latency. When no latency covers sent bit `last`, the subcommand fails with the message `bit LAST was not captured`. A sent file that does not reach bit `last` is an input error.

Note that a received stream long enough for some latencies but cut short before the true one is still aligned. It then shows a poor `bits_matched` at a wrong latency rather than the capture failure, so you should check `latency_bits` against the expected flight and retimer delay.

| Result | Meaning |
|---|---|
| `bits_matched` | Sent bits first to last that match at the chosen latency |
| `bits_compared` | last − first + 1 |
| `latency_bits` | The chosen L |
| `first_good_ui` | Smallest n, from the first sent bit that is received, such that every sent bit from n to last matches. It is last + 1 when bit last itself is wrong. |
| `bit_errors` | bits_compared − bits_matched |
| `inverted_matches` | With `--invert-check` only. The most matches of the complemented received stream over the same latencies, for diagnosing a polarity swap. It is not a figure to judge. |

`first_good_ui` may be smaller than `first`, because it counts from the first bit received, which serves the stretch row of the specification on data correct from the 24th UI.

## eye

```
rudi_measure eye --wave V.txt --sent SENT.txt --t-wake T --ui 5e-10 --first 40 --last 127 [--bins 100] [--max-delay-ui 40]
```

`V.txt` is the differential voltage at the slicer inputs (outp − outn of the CTLE). The wave of sent bit n is taken as the window from t_wake + delay + n·UI to one UI later, and each window is divided into phase bins.

The delay is found in two steps. First the wave is sampled at the middle of each window of bits first to last and correlated with the sent bits as ±1, for delays from 0 to max-delay-ui in steps of UI/bins, and the first delay of greatest correlation is kept. The correlation peak of a channel with a long tail lies late in the bit, which would put a window edge inside the eye and cut its width. The window is therefore moved by the distance from the eye centre (below) to mid-UI and the eye is measured again. This is repeated up to 10 times, until the move is less than one bin, and the window never moves more than half a UI from the correlation delay.

For each phase bin, low1 is the lowest value of the wave over the bits that are 1 and high0 is the highest over the bits that are 0. The values of a bit in a bin are the wave interpolated at the bin centre and every stored sample that falls inside the bin, so a narrow dip between bin centres is not missed. The height at a bin is low1 − high0, and a bin is open when low1 > 0 and high0 < 0 (the decision threshold is zero).

| Option | Default | Meaning |
|---|---|---|
| `--t-wake` | required | Time of the wake edge at the transmitter, in seconds |
| `--ui` | required | Unit interval, in seconds |
| `--first`, `--last` | required | Sent bits over which the eye is measured |
| `--bins` | 100 | Phase bins in one UI |
| `--max-delay-ui` | 40 | Largest delay searched, in UI |

| Result | Meaning |
|---|---|
| `eye_height_mv` | Greatest height over the bins, in mV. It is negative for a closed eye. |
| `eye_width_ui` | Length in UI of the run of open bins that holds the bin of greatest height, wrapping at the UI boundary. It is 0 when that bin is not open. |
| `eye_delay_s` | The final delay |
| `eye_centre_ui` | Middle of that run as a fraction of the UI, in [0, 1). For a closed eye it is the centre of the bin of greatest height. |
| `eye_bits` | last − first + 1 |

The eye centre in time is t_wake + eye_delay_s + (n + eye_centre_ui)·UI for bit n, which is the instant that `phase` compares with the clock. The width is resolved to one bin, and the stored samples inside a bin make it pessimistic by at most one bin. The subcommand fails when no delay puts bits first to last inside the wave, or when those bits are all ones or all zeros.

## phase

```
rudi_measure phase --clock CK.txt --t-wake T --ui 5e-10 --delay D --centre C --bits 40,127 [--threshold V]
```

`CK.txt` holds the data-slicer clock pins `ck_d0` to `ck_d3`, or any number of clock vectors. The rising crossings of every vector are gathered into one list. For each listed bit n the ideal sampling instant is t_wake + D + (n + C)·UI, where you normally pass `eye_delay_s` as D and `eye_centre_ui` as C, and the rising edge nearest to that instant is taken. An edge at equal distance on both sides goes to the earlier one.

| Option | Default | Meaning |
|---|---|---|
| `--delay`, `--centre` | required | Eye delay in seconds and eye centre in UI |
| `--bits` | required | Comma-separated bit numbers |
| `--threshold` | half of the largest value in `CK.txt` | Clock decision level, in volts |

| Result | Meaning |
|---|---|
| `sampling_phase_bit<n>_ui` | (edge − ideal)/UI, positive when the clock is late |

The subcommand fails when no rising edge lies within one UI of the ideal instant of a listed bit.

## pulse

```
rudi_measure pulse (--ac AC.txt --pair K | --tran V.txt --t-edge T) --out PULSE.txt [--ui 5e-10] [--edge 6e-11] [--amplitude 2] [--step 3.125e-11] [--trim 0] [--tail-limit 0.01]
```

With `--ac`, `AC.txt` is the `wrdata` output of an `ac lin` sweep that starts at 0 Hz, and pair K is the K-th pair of vectors, counted from 0, holding the real and the imaginary part of the response. The grid must be evenly spaced to 1 part in 10^6 of its step and hold at least three frequencies. The response is multiplied by the spectrum of a trapezoid of height `amplitude`, one UI long, with linear edges of width `edge` centred on 0 and on one UI, and the real inverse transform is summed directly at every multiple of `step` over one period (the inverse of the frequency step). The DC and the last point have half the weight of the others. Time 0 is the middle of the transmitter's rising edge.

A response that has not decayed within the period wraps round onto its own start. The subcommand therefore fails when any sample of the last UI of the period exceeds `tail-limit` times the largest magnitude of the pulse, and asks for a finer frequency step.

With `--tran`, `V.txt` holds one vector, a transient answer to one pulse that leaves the transmitter at `t-edge`. The value at `t-edge` is subtracted, and the wave is resampled from `t-edge` at `step` to its end. `amplitude` and `edge` are not used.

With `--trim F` above 0, the pulse keeps one UI either side of the samples whose magnitude is at least F times the largest, so the leading and trailing quiet parts are dropped. `PULSE.txt` is written as a two-column waveform file (time after the edge, value), which `linear-eye` reads.

| Result | Meaning |
|---|---|
| `pulse_peak_v`, `pulse_peak_s` | Largest value of the pulse and its time after the edge |
| `pulse_extreme_v` | Value of largest magnitude, negative for an inverted response |
| `pulse_t0_s`, `pulse_step_s`, `pulse_points` | First sample time, step and number of samples written |

## linear-eye

```
rudi_measure linear-eye --pulse PULSE.txt [--reference PULSE.txt] [--ui 5e-10] [--bins 128] [--baseline V]
```

The pulse is superposed over the 127-bit PRBS7 sequence (x^7 + x^6 + 1, start state all ones), repeated without end, so the wave at bit n and phase φ is the baseline plus the sum of b(n−m)·p(φ + m·UI) over every cursor m that the pulse covers. The pulse is interpolated linearly between its samples. The phases are `bins` equal steps across one UI, from half a UI before the pulse's largest sample to half a UI after it. Without `--baseline`, the baseline at each phase is minus half the sum of the cursors, which is the level that a linear, offset-free receiver sees for a steady 0. With `--baseline` it is the given level, such as the steady-0 level measured on transistors.

At each phase, low1 is the lowest value over the bits that are 1, high0 the highest over the bits that are 0, the height is low1 − high0, and the phase is open when low1 > 0 and high0 < 0. The width is the run of open phases that holds the tallest phase, without wrapping round the UI. With `--reference`, the eye of a second pulse is built with the same settings and the differences are printed.

| Result | Meaning |
|---|---|
| `eye_height_v` | Largest height, negative for a closed eye |
| `eye_width_ui` | Length of that open run in UI, 0 when the tallest phase is not open |
| `eye_centre_s` | Middle of the open run, as a time after the transmitter's edge of the bit |
| `eye_baseline_v` | Baseline at the tallest phase |
| `reference_eye_height_v`, `reference_eye_width_ui` | The reference pulse's eye, with `--reference` only |
| `eye_height_error_pct`, `eye_width_error_pct` | (pulse − reference)/reference in percent; the subcommand fails when the reference eye is closed |
| `peak_error_pct` | Difference of the largest samples over the magnitude of the reference's |
| `centre_difference_s` | Eye centre of the pulse less that of the reference |

## start-latency

```
rudi_measure start-latency --wave V.txt --clock CK.txt --after T [--threshold V]
```

`V.txt` holds the differential voltage at the slicer inputs and `CK.txt` the clock pin `ck_d0`. The first rising crossing of zero in `V.txt` after `after` is the crossing, and the first rising crossing of the threshold in `CK.txt` after it is the clock edge. The subcommand fails when the clock rises between `after` and the crossing, because the ring then started without data, and when either crossing is missing.

| Result | Meaning |
|---|---|
| `crossing_s`, `clock_edge_s` | Both instants |
| `start_latency_s` | Clock edge less crossing |

## average

The `average` subcommand is described with the clock measurements below. `start-latency` runs use it on the supply power with one vector.

## Slicer decisions

The offset subcommands work on the decisions of one slicer. A decision belongs to a rising crossing of the clock through the threshold (half the clock's maximum unless `--threshold` is given). Its input is the differential input `--input-lead` before the edge, and its value is q at `--read-delay` after the edge, which must lie above 80% or below 20% of twice the threshold. A q between those levels is an unresolved decision and fails the measurement. The first decision of a record is dropped, because it follows the operating point rather than a precharge, and so is any edge whose read instant falls after the end of the record. Two edges closer than the read delay fail the measurement.

An offset record (`offset`, `thresholds`) holds ten vectors: clk at the slicer pin, the differential input, q, the step marker, and trim5 to trim0. The step marker is an integer level that says which part of the bench's sequence a decision belongs to, with 0 for the calibration's trim search. The trim of a decision is decoded from the six trim bits at its edge, in sign and magnitude with trim5 = 1 for a negative code, and a bit between the logic levels fails the measurement.

### Threshold of a set of decisions

For a set of decisions, L is the lowest input that gave a 1 and H is the highest input that gave a 0. A slicer without memory has H < L, and its threshold lies between them. A slicer whose decision depends on the decisions before it gives a band where both answers occur, and H > L.

| Result | Meaning |
|---|---|
| offset | max(\|L\|, \|H\|), the input magnitude that the slicer may need before it decides reliably, memory included |
| centre | (L + H)/2, the signed threshold |
| memory | max(0, H − L), the width of the band where the decision depends on history |

The band ends are known to one input step of the sweep, so offset and memory are exact to within that step. The measurement fails when there is no 0 at least `--guard` below the band or no 1 at least `--guard` above it, and when two neighbouring inputs within guard of the band are more than `--max-gap` apart. A threshold outside the sweep therefore fails rather than reading as the end of the sweep.

### Calibration replay

The decisions marked 0 are the offset calibration's trim search at zero input, replayed as the offset calibration does it. The search is cut into runs of equal trim, and each run must hold exactly `--per-step` decisions. A run's sign is +1 when more than half of its decisions are 1, −1 when fewer are, and 0 on a tie. The first run must be at trim 0. A sign of 0 there ends the search at trim 0. Otherwise the trim steps by one code a run against the sign (a slicer that decides 1 at zero input has its threshold below zero and gets negative codes, which raise the threshold), until a run's sign differs from the first run's, where the search ends at that run's trim. When code ±31 still gives the first sign, the search ends there and the slicer is out of range. Any run whose trim differs from that order, or a run after the end, fails the measurement, so a bench's sequence that strays from the calibration is caught.

## offset

```
rudi_measure offset --wave OFFSET.txt [--per-step 4] [--read-delay 1e-9] [--input-lead 5e-11] [--guard 5e-4] [--max-gap 6e-4] [--threshold V] [--search-only]
```

`offset` replays the calibration, then takes the threshold of every decision at trim 0 and of every decision at the chosen trim, whatever their step marker.

| Result | Meaning |
|---|---|
| `offset_raw_mv`, `offset_trimmed_mv` | offset at trim 0 and at the chosen trim |
| `memory_raw_mv`, `memory_trimmed_mv` | memory at those trims |
| `centre_raw_mv`, `centre_trimmed_mv` | signed thresholds |
| `trim_code` | the chosen trim, signed |
| `trim_out_of_range` | 1 when the search ended at full scale without a change of sign |
| `search_steps` | runs of the search |
| `decisions` | decisions in the record |

With `--search-only` only the replay is made, and the results are `trim_code`, `trim_out_of_range`, `search_steps`, `decisions` (of the search) and `search_input_mv`, the mean input over the search. The lane offset bench uses it, where each slicer's input is the CTLE output.

## trim

```
rudi_measure trim --clock CLK.txt --slicers Q0.txt,Q1.txt --trims 0,3 --ramp FROM,TO --tstop T [--read-delay 9e-10] [--guard 5e-4] [--max-gap 6e-4] [--threshold V]
```

`trim` serves the lane bench, whose slicer deck ramps one input linearly from FROM at t = 0 to TO at T under two slicers with the trims given. The input of a decision is the ramp's value at its edge, and q of each slicer is read from its own file. The first trim must be 0.

| Result | Meaning |
|---|---|
| `offset_mv` | centre at trim 0 |
| `step_mv` | change of the centre per code, signed (negative, because positive codes lower the threshold) |
| `trim` | round(−offset/step), limited to ±31 |
| `memory_mv` | the larger memory of the two slicers |

A step under 0.5 mV a code fails the measurement.

## thresholds

```
rudi_measure thresholds --wave TRIM.txt [--read-delay 1e-9] [--input-lead 5e-11] [--guard 5e-4] [--max-gap 6e-4] [--threshold V]
```

`thresholds` reads an offset record with decisions at trims 0, +31 and −31, as the slicer_trim deck writes it.

| Result | Meaning |
|---|---|
| `trim_step_mv` | (centre at −31 − centre at +31)/62, the mean step |
| `trim_range_mv` | the smaller of centre at −31 − centre at 0 and centre at 0 − centre at +31 |
| `threshold_zero_mv`, `threshold_positive_mv`, `threshold_negative_mv` | the three centres |
| `memory_mv` | the largest memory of the three |

A missing trim, or full-scale codes that move the threshold the wrong way, fail the measurement.

## stats

```
rudi_measure stats --values VALUES.txt
```

`VALUES.txt` holds numbers separated by whitespace or line breaks, and `#` starts a comment. The results are `count`, `mean`, `sigma` (with n − 1) and `worst`, the largest magnitude. A file without numbers, or with a token that is not a finite number, is an input error, and a single value cannot give a sigma.

## Clock and settling measurements

These subcommands serve the dco and sleep benches (see the DCO note) and the DCO frequency and start-phase steps of the lane bench. A clock file holds one or more vectors, and unless `--vector` says otherwise the first one is used. A rising edge is a rising crossing of `--threshold` (default half of the largest value in the file), placed by linear interpolation as in `words`.

```
rudi_measure frequency --clock CK.txt --windows T0:T1[,T2:T3..] [--vector 0] [--threshold V] [--allow-stopped]
rudi_measure phase-frequency --clock CKS.txt --windows T0:T1[,T2:T3..] --phases N [--threshold V] [--allow-stopped]
rudi_measure cycles --clock CK.txt --after T --cycles N --settled T0:T1 [--vector 0] [--threshold V]
rudi_measure ppm --clock CK.txt --after T --reference REF.txt --reference-after T --cycles N [--threshold V]
rudi_measure latency --input IN.txt --clock CK.txt --after T [--input-threshold 0] [--threshold V]
                     [--reference-input IN.txt --reference-clock CK.txt --reference-after T]
rudi_measure edgefit --clock CK.txt --after T [--before T] [--skip K] [--phases N] [--threshold V]
rudi_measure settle --wave W.txt --from T [--to T] --band-ppm B --reference REF.txt --reference-window T0:T1
rudi_measure average --wave W.txt --from T0 --to T1 [--vector 0] [--scale S]
rudi_measure slope --x X1,X2 --y Y1,Y2 [--scale S]
```

`frequency` fits a straight line through the edge times against their index, for the edges inside each window, and takes the inverse of its slope. The line uses every edge, so the error of a single crossing counts far less than in a first-to-last count. The fit is repeated on each half of the window (the halves share the middle edge), and the drift is the frequency of the second half against the first. A window needs at least three edges. With `--allow-stopped` a window with fewer edges gives a frequency of 0 and its edge count, otherwise the subcommand fails.

`phase-frequency` takes the first N vectors of the file as phases of one clock (the four data clocks, for example) and fits one period to the edges of all of them inside each window, each phase with its own offset. A fixed skew between the phases therefore does not bias the period, which a line through the merged edges would pick up in a window of a few periods. A window needs two periods in all, counted over the phases that have at least two edges in it. The drift compares the fits over the two halves of the window and is 0 when a half holds no period. `--allow-stopped` works as for `frequency`, and `edges_K` counts the edges of every phase.

`cycles` gives the period of each of the first N cycles that begin after `--after`, and each period divided by the settled period, which is the inverse of the `frequency` fit over the `--settled` window.

`ppm` counts N cycles from the first edge after `--after` in each file, takes N over their length as the frequency, and gives the error of the first file against the reference in ppm. `latency` finds the first rising crossing of the input vector through `--input-threshold` after `--after` and the first rising clock edge after that crossing. With the reference options it also measures a second pair of files and gives the difference. `edgefit` merges the rising edges of every vector in the file between `--after` and `--before`, drops the first `--skip`, and fits a line through them. Its frequency is the inverse of `--phases` times the spacing, so four clocks a quarter period apart give the ring frequency.

`settle` averages the reference file over its window (the settled value, normally from the same deck started settled), then looks at the samples of the wave from `--from` to `--to`. The settling time is the time from `--from` to the last crossing out of the band of ±B ppm around the settled value, interpolated. When the last sample judged is still outside the band, the result is the whole span and `settled` is 0, so the time is a lower bound. `average` integrates a vector over a window by the trapezoid rule, with both ends interpolated. `slope` gives (Y2 − Y1)/(X2 − X1) and, relative to Y1, (Y2/Y1 − 1)·10^6/(X2 − X1), which is ppm per unit of X.

| Subcommand | Results |
|---|---|
| `frequency` | `frequency_hz_K`, `edges_K`, `drift_ppm_K` for window K, counted from 0 |
| `phase-frequency` | as `frequency` |
| `cycles` | `settled_period_s`, `period_s_K` and `ratio_K` for K = 1 to N |
| `ppm` | `frequency_hz`, `reference_frequency_hz`, `error_ppm`, `error_ppm_magnitude` |
| `latency` | `latency_s`, `crossing_s`, `edge_s`; with a reference also `reference_latency_s`, `reference_crossing_s`, `latency_error_s`, `latency_error_ps_magnitude` |
| `edgefit` | `first_edge_s`, `spacing_s`, `residual_s` (largest distance of an edge from the line), `edges`, `frequency_hz` |
| `settle` | `settle_s`, `settled` (1 or 0), `settled_value`, `final_error_ppm` |
| `average` | `average`, times `--scale` |
| `slope` | `slope` and `slope_magnitude`, times `--scale`; `relative_ppm` and `relative_ppm_magnitude` |

A figure judged against a lone maximum is taken from a `_magnitude` result, because a signed error would meet the maximum by its sign alone.

The g++ tests in `tests/test_clock_measure.cpp` check each function on signals with a known answer: a sampled 500 MHz sine and edge trains whose period changes (frequency, drift sign, both halves of a window), periods that settle over four cycles, two trains 100 ppm apart in both orders, an input that falls through zero before it rises (only the rising crossing counts), a 2.5 ns pole settling from below and from above to 75 ppm in ln(1/75e-6) time constants, a triangle averaged over parts of its span, slopes in both orders, a line with one late edge, and four phases with fixed skews in a 4.5 ns window, in both orders, with a period that shortens and one that lengthens, and with one edge a phase. They also check the command line on written files, a stopped clock, a jump after `--to`, and missing, garbled and malformed inputs, each of which must fail.

## model-error

```
rudi_measure model-error --model-eye MV,UI --lane-eye MV,UI --model-phases P1,P2.. --lane-phases P1,P2..
```

The model's eye height and width and its sampling phases at the listed bits are compared with the transistor lane's, given in the same order. The eye errors are magnitudes in percent of the lane's figure, and the phase error is the largest magnitude of the differences. The subcommand fails when the lane's eye is closed, when the two phase lists differ in length, and on a value that is not a finite number.

| Result | Meaning |
|---|---|
| `model_eye_height_error_pct`, `model_eye_width_error_pct` | abs(model − lane)/lane × 100 |
| `model_phase_error_ui` | Largest abs(model − lane) over the listed bits |

## arrival

```
rudi_measure arrival --wave W.txt --idle-end T [--vector 0] [--rise 0.1] [--swing-vectors 1,2..]
```

The pad vector's level at `idle-end` is the idle level. The wake edge arrives at the first sample after `idle-end` that exceeds the idle level by `rise` times its magnitude, and the swing of each listed vector is its peak-to-peak value from the start of the file to that sample. The subcommand fails when no sample rises so far, when `idle-end` lies outside the file, and when a listed vector is missing.

| Result | Meaning |
|---|---|
| `arrival_s` | Arrival of the wake edge |
| `swing_K_v` | Peak-to-peak value of vector K before the arrival |

The g++ tests in `tests/test_lane_compare.cpp` check both subcommands: a model eye 10% low and 5% wide, a factor of 2 either way (100% and 50%), the worst phase in both orders and a late and an early model alike, a wake edge at 2 ns and at 3 ns with a quiet and a pulsing vector listed in both orders, and closed, mismatched, garbled, missing and out-of-range inputs, each of which must fail.

## pulse-widths

```
rudi_measure pulse-widths --wave W.txt[,W2.txt..] --supply V --from T0 --to T1 [--vectors 0|K,L..|all]
```

Every listed vector of every listed file is a clock. A clock switches high when it reaches 70% of the supply after lying below 30%, and low the other way round, and each edge is timed at its 50% crossing. A pulse counts only when both its edges lie inside the window. An excursion past 30% that falls back without reaching 70%, or the reverse, is a runt. The subcommand fails when a clock has no complete high and low pulse in the window.

| Result | Meaning |
|---|---|
| `high_pulses`, `low_pulses` | Complete pulses in the window, one clock only |
| `narrowest_high_s`, `narrowest_high_at_s`, `narrowest_low_s`, `narrowest_low_at_s` | Narrowest pulse of each level and the time of its first edge, one clock only |
| `median_high_s`, `median_low_s`, `final_level` | Median width of each level, and 1 when the clock ends high, one clock only |
| `narrowest_pulse_s`, `narrowest_item` | Narrowest pulse of either level over every clock, and its clock, counted from 0 in file then vector order |
| `narrowest_ratio`, `narrowest_ratio_item` | Smallest ratio of a clock's narrowest pulse to the median of the same level of the same clock, and its clock |
| `runts` | Runts over every clock |
| `final_levels` | Number of distinct end levels, 1 when every clock ends alike |

## Exit codes

| Code | Meaning |
|---|---|
| 0 | All results printed |
| 1 | Internal error |
| 2 | Bad argument or input file |
| 3 | The input was read, but the measurement cannot be made (bit not captured, no clock edge, wave too short) |

A lane bench must treat any exit code other than 0 as a failed check.

## Design notes

### Eye width cut by the correlation delay

On an ngspice RC test wave (two-pole RC, 2 Gb/s PRBS7, wrdata at 2 ps) the eye came out 0.78 UI wide, while its zero crossings spread only 0.004 UI (true width about 0.99 UI).
The mid-UI correlation peaks late in the bit on any channel with a long tail, so the bit window started 0.22 UI inside the open eye and its edge cut the run of open bins.
The eye is now measured at the correlation delay and the window is then moved by (centre - 0.5) UI and measured again, up to 10 passes, until the move is under one bin, never more than 0.5 UI from the correlation delay.
The RC wave now gives 0.99 UI and 943.7 mV against a 944.3 mV brute-force check. Test eye_long_tail covers it (one pass alone fails it).
