# Crossed corners

The locked corners pair slow devices with high R and C, a low supply and heat, and fast devices with low R and C, a high supply and cold. A part can still fail where the specification's ranges cross, so each block's shortest bench is also run, outside CI, at four crossings.

| Crossing | Devices | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | 0 °C | high |
| ff_hot_low | ff | 1.71 V | 105 °C | low |
| ss_low_rc | ss | 1.71 V | 105 °C | low |
| ff_high_rc | ff | 1.89 V | 0 °C | high |

The benches are ctle_ac, dco, sleep, slicer_offset on a nominal slicer, and lane_short for the retimer.

`make crossed` runs them all, and you run one bench at one crossing with `python3 benches/crossed_corners.py BENCH --crossing X --out DIR`. The script copies `signoff/rudi.toml` without its locked limits into `build/crossed/crossed.toml` and puts the crossings in place of the locked corners. The copy holds no rows, so the figures are judged here against the specification's limits and the project's own rows.

## Results

Every figure is from the schematic. Each column gives the last run of the bench at that crossing, on the blocks named in the caption.

| sleep, tree ada19bd | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| `warmup_ns` | at most 24 | 14.266 | 19.289 | 20.902 | 20.648 |
| `wake_freq_error_ppm` | at most 75 | 0.3 | 0.0 | 0.2 | 0.1 |
| `wake_start_error_ps` | at most 5 | 0.02 | 0.01 | 0.01 | 0.02 |
| `power_mw` | 0.5 at tt only | 0.0441 | 0.1257 | 0.0665 | 0.0481 |

| dco, tree ada19bd | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Band and code holding 500 MHz | | 10, 511.9 | 3, 445.0 | 5, 413.2 | 9, 570.5 |
| `fine_position_500mhz` | 0.25 to 0.75 | 0.500 | 0.435 | 0.404 | 0.558 |
| `phase_spacing_error_ps` | at most 10 | 3.2 | 5.7 | 8.4 | 7.1 |
| Band 0, code 0 | oscillates | 285.87 MHz | 410.12 MHz | 384.96 MHz | 295.96 MHz |
| `supply_ppm_per_mv` | at most 50 | 21.73 | 28.81 | 28.24 | 12.50 |
| `temp_ppm_per_c` | | +34.73 | +439.96 | +83.61 | +302.22 |
| `start_slope_ps_per_c` | at most 2 | 0.462 | 0.821 | 1.818 | 0.172 |

| lane_short, 88 bits compared | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Commit | | 86166e7 | 2737e56 | 2737e56 | 86166e7 |
| `bits_matched`, errors | 88 of 88 | 88, 0 | 88, 0 | 88, 0 | 88, 0 |
| `first_good_ui` | | 9 | 5 | 8 | 6 |
| Eye at the slicer inputs | | 959.55 mV, 0.960 UI | 1046.41 mV, 0.940 UI | 1079.62 mV, 0.950 UI | 1383.25 mV, 0.970 UI |
| `energy_pj_per_bit` | 25 at tt only | 2.598 | 3.492 | 3.357 | 3.523 |
| Model eye error, height and width | 20% on lane_long | 7.69%, 2.08% | 18.60%, 17.02% | 27.96%, 22.11% | 6.67%, 0.00% |
| `model_phase_error_ui` | 0.04 at tt | 0.021 | 0.034 | 0.033 | 0.003 |

On the circuits of commit 5675a7b, ctle_ac gave 18.02 to 24.08 dB of peaking at code 15 and 0.02 to 1.09 dB at code 0 over the four crossings, and the nominal slicer's raw offset was at most 1.72 mV (ss_cold), which is its decision memory.

The sleep and dco runs were made with `python3 benches/crossed_corners.py dco sleep --crossing X`, and every figure meets its limit. ring_stop at ff_hot_low (tree 9d48e67) read 0.892 against 0.9, from the ring's short first periods after a start (`ring_first_cycles`). The model's eye on the short channel is taller than the lane's at ss_low_rc and ff_hot_low, because the CTLE compresses at full swing while the model's pulse is measured in small signal. lane_short at those two crossings ran before the start path moved to the trained DCO point. Each lane_short run costs about 2200 to 3300 CPU s.

## Faults found

| Crossing | What failed | Mended by |
|---|---|---|
| ff_hot_low | band 0 gave no clock | the ring's redesign and the DAC's kick capacitor, then 431.75 MHz |
| ss_cold | start error from SLEEP 7.1 ps | the same changes, then 0.05 ps |
| ss_low_rc | warm-up 25.1 ns | the same changes, then 19.64 ns |
| ff_high_rc | warm-up 26.0 ns, not settled, with the DAC's xl and vcn too slow | the faster DAC lines, then 19.70 ns |
| ss_cold | model phase 0.080 UI on the short channel | the start path at the trained point, then 0.021 UI |
| every crossing | dco supply figure 280 to 460 ppm/mV | the bench now measures it settled |

The causes and fixes are in Failures. The figures that stay outside the specification at the crossings are those that stay open at the locked corners too, and each stands in `signoff/pending`.
