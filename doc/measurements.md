# Lane measurements

`rudi_measure` turns the waveforms of a lane simulation into the figures that the lane benches report. It reads the text files that ngspice writes with `wrdata` and the bit files of the transmitter, and its subcommands fall into two groups. For the lane, `words` rebuilds the received bit stream from the retimer outputs, `align` compares it with the bits that were sent, `eye` measures the eye at the slicer inputs and `phase` gives the sampling phase of the data-slicer clocks. For the DCO path, `frequency`, `cycles`, `ppm`, `latency`, `edgefit`, `settle`, `average` and `slope` measure clocks, settling and supply power (see Clock and settling measurements). The lane measurements are in `model/measure.cpp`, the clock measurements in `model/clock_measure.cpp`, and the command line is in `model/rudi_measure.cpp`.

Every result is printed on stdout as a `name = number` line. Progress goes to stderr. When a subcommand fails, nothing is printed on stdout.

## Building and testing

You build the tool and its tests with `make`, or with these two lines from the project root:

```
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/clock_measure.cpp model/rudi_measure.cpp -o build/bin/rudi_measure
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/clock_measure.cpp tests/test_measure.cpp -o build/bin/test_measure
g++ -std=c++17 -O2 -Wall -Wextra -Werror -Imodel model/measure.cpp model/clock_measure.cpp tests/test_clock_measure.cpp -o build/bin/test_clock_measure
```

`make test` runs `build/bin/test_measure` and `build/bin/test_clock_measure` from the project root. The tests read `tests/cases/`, write only under `build/test_measure/`, and run the built tool for the command-line cases, so the tool must be built first. Each case prints one line as it runs, and the last line is `N passed, M failed`. A case named in `tests/known_misses.txt` that fails is printed as a listed miss and does not fail the run. The exit code is 0 only when no other case has failed.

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

## Clock and settling measurements

These subcommands serve the dco and sleep benches (see the DCO note) and the DCO frequency and start-phase steps of the lane bench. A clock file holds one or more vectors, and unless `--vector` says otherwise the first one is used. A rising edge is a rising crossing of `--threshold` (default half of the largest value in the file), placed by linear interpolation as in `words`.

```
rudi_measure frequency --clock CK.txt --windows T0:T1[,T2:T3..] [--vector 0] [--threshold V] [--allow-stopped]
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

`cycles` gives the period of each of the first N cycles that begin after `--after`, and each period divided by the settled period, which is the inverse of the `frequency` fit over the `--settled` window. These ratios are the `start_cycle` records of the model's parameter file.

`ppm` counts N cycles from the first edge after `--after` in each file, takes N over their length as the frequency, and gives the error of the first file against the reference in ppm. `latency` finds the first rising crossing of the input vector through `--input-threshold` after `--after` and the first rising clock edge after that crossing. With the reference options it also measures a second pair of files and gives the difference. `edgefit` merges the rising edges of every vector in the file between `--after` and `--before`, drops the first `--skip`, and fits a line through them. Its frequency is the inverse of `--phases` times the spacing, so four clocks a quarter period apart give the ring frequency.

`settle` averages the reference file over its window (the settled value, normally from the same deck started settled), then looks at the samples of the wave from `--from` to `--to`. The settling time is the time from `--from` to the last crossing out of the band of ±B ppm around the settled value, interpolated. When the last sample judged is still outside the band, the result is the whole span and `settled` is 0, so the time is a lower bound. `average` integrates a vector over a window by the trapezoid rule, with both ends interpolated. `slope` gives (Y2 − Y1)/(X2 − X1) and, relative to Y1, (Y2/Y1 − 1)·10^6/(X2 − X1), which is ppm per unit of X.

| Subcommand | Results |
|---|---|
| `frequency` | `frequency_hz_K`, `edges_K`, `drift_ppm_K` for window K, counted from 0 |
| `cycles` | `settled_period_s`, `period_s_K` and `ratio_K` for K = 1 to N |
| `ppm` | `frequency_hz`, `reference_frequency_hz`, `error_ppm`, `error_ppm_magnitude` |
| `latency` | `latency_s`, `crossing_s`, `edge_s`; with a reference also `reference_latency_s`, `reference_crossing_s`, `latency_error_s`, `latency_error_ps_magnitude` |
| `edgefit` | `first_edge_s`, `spacing_s`, `residual_s` (largest distance of an edge from the line), `edges`, `frequency_hz` |
| `settle` | `settle_s`, `settled` (1 or 0), `settled_value`, `final_error_ppm` |
| `average` | `average`, times `--scale` |
| `slope` | `slope` and `slope_magnitude`, times `--scale`; `relative_ppm` and `relative_ppm_magnitude` |

A figure judged against a lone maximum is taken from a `_magnitude` result, because a signed error would meet the maximum by its sign alone.

The g++ tests in `tests/test_clock_measure.cpp` check each function on signals with a known answer: a sampled 500 MHz sine and edge trains whose period changes (frequency, drift sign, both halves of a window), periods that settle over four cycles, two trains 100 ppm apart in both orders, an input that falls through zero before it rises (only the rising crossing counts), a 2.5 ns pole settling from below and from above to 75 ppm in ln(1/75e-6) time constants, a triangle averaged over parts of its span, slopes in both orders, and a line with one late edge. They also check the command line on written files, a stopped clock, a jump after `--to`, and missing, garbled and malformed inputs, each of which must fail.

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
