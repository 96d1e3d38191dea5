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

| sleep, blocks of commit d8c3627 | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| `warmup_ns` | at most 24 | 17.226 | 19.638 | 20.561 | 19.701 |
| `wake_freq_error_ppm` | at most 75 | 0.1 | 0.4 | 0.2 | 2.4 |
| `wake_start_error_ps` | at most 5 | 0.00 | 0.14 | 0.00 | 0.00 |
| `power_mw` | 0.5 at tt only | 0.0403 | 0.1205 | 0.0617 | 0.0440 |

| dco, blocks of commit d8c3627 (ff_hot_low on commit 33cc95c, same blocks) | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Bands holding 500 MHz | | 13, 12 | 2, 1 | 4, 5 | 11, 12 |
| Band 0, code 0 | oscillates | 299.91 MHz | 431.82 MHz | 399.83 MHz | 312.87 MHz |
| `supply_ppm_per_mv` | at most 50 | 11.83 | 49.33 | 16.37 | 10.42 |
| `temp_ppm_per_c` | | −62.73 | +756.5 | +130.95 | +244.85 |
| `start_slope_ps_per_c` | at most 2 | 0.213 | 0.008 | 1.681 | 1.354 |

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

The last run of each bench at each crossing meets its limits. At ff_hot_low the supply figure of 49.33 ppm/mV is just within its limit and three times that of any other corner, and its cause was not looked into. Band 0 at code 0 gives only four rising edges of ck_d0 from 16 to 30 ns at ss_cold, one more than the bench asks for. The model's eye on the short channel is taller than the lane's at ss_low_rc and ff_hot_low, because the CTLE compresses at full swing while the model's pulse is measured in small signal. lane_short at those two crossings ran before the start path moved to the trained DCO point. Each lane_short run costs about 2200 to 3300 CPU s.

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
