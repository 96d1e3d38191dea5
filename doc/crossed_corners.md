# Crossed corners

The locked corners pair slow devices with high R and C, a low supply and heat, and fast devices with low R and C, a high supply and cold. A part can still fail where the specification's ranges cross, so each block's shortest bench is also run once, outside CI, at four crossings:

| Crossing | Devices | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | 0 °C | high |
| ff_hot_low | ff | 1.71 V | 105 °C | low |
| ss_low_rc | ss | 1.71 V | 105 °C | low |
| ff_high_rc | ff | 1.89 V | 0 °C | high |

`make crossed` runs them. `benches/crossed_corners.py` copies `signoff/rudi.toml` without its locked limits into `build/crossed/crossed.toml`, puts the four crossings in place of the locked corners, and runs `signoff sim` on each bench at each crossing. The copy holds no rows, so the figures are judged here against the specification's limits and the project's own rows.

| Block | Bench |
|---|---|
| rx_term, ctle | ctle_ac |
| bias, dco_dac, dco_ring, clkbuf, wakedet, start_delay | dco and sleep (the DCO path with its real bias loads and the start path) |
| slicer | slicer_offset, nominal slicer without mismatch |
| retimer | lane_short, not run at the crossings |

## Results

The runs were made on the schematic, with the circuits of commit 5675a7b, which differ from those of this release only in four comment lines of dco_dac. The four crossings ran in parallel, one process each.

| Figure | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| ctle_ac peaking at code 15 | at least 14 dB | 22.86 dB | 18.02 dB | 18.54 dB | 24.08 dB |
| ctle_ac peaking at code 0 | at most 3 dB | 1.09 dB | 0.02 dB | 0.23 dB | 0.85 dB |
| dco band 0 code 0 | oscillates | 312.7 MHz | **no clock** | 417.3 MHz | 331.2 MHz |
| dco supply_ppm_per_mv | at most 50 | 336 | 460 | 297 | 280 |
| dco start_slope_ps_per_c | at most 2 | 1.04 | 0.47 | 1.28 | 0.32 |
| sleep power_mw | 0.5 at tt only | 0.166 | 0.871 | 0.241 | 0.040 |
| sleep warmup_ns | at most 24 | 20.6 | 21.3 | **25.1** | 18.4 |
| sleep wake_freq_error_ppm | at most 75 | 10.2 | 7.1 | 10.2 | 7.3 |
| sleep wake_start_error_ps | at most 5 | **7.09** | 1.64 | 3.15 | 3.75 |
| slicer_offset raw offset, nominal | | 1.72 mV | 0.00 mV | 1.23 mV | 0.00 mV |

## What failed

- At ff_hot_low, band 0 codes 0 and 256 and band 1 code 0 give no clock, and the dco bench finds no band that holds 500 MHz in its survey. Every band must oscillate at every corner, so this stays open.
- At ss_cold the start latency from SLEEP differs from the settled deck by 7.1 ps against 5 ps.
- At ss_low_rc the warm-up takes 25.1 ns against 24 ns, as at the locked ss corner.
- supply_ppm_per_mv misses at every crossing, as at the locked corners, where the bench's supply step is not settled (see the open items of the DCO note).
- SLEEP power reaches 0.87 mW at ff_hot_low. The specification's limit applies at typical, where it is 0.044 mW.
- The slicer's decision memory (3.4 mV at ss_cold, 2.5 mV at ss_low_rc) shows in the nominal slicer's raw offset figure.

## Runs on the redesigned ring

The ring was then given a faster clamp on iout, pinned inner nodes in its held stage and gated level-shifter pull-ups, and the DAC a capacitor that cancels the kick on its diode line at en (see the DCO note, Failures met). The sleep bench was rerun at three crossings and the dco bench at one, with `python3 benches/crossed_corners.py sleep dco --crossing X`, on the blocks of commit 3291fec, before the dco bench measured its supply figure settled.

| Figure | Limit | ss_cold | ff_hot_low | ss_low_rc |
|---|---|---|---|---|
| sleep warmup_ns | at most 24 | 16.22 | 21.59 | 19.64 |
| sleep wake_start_error_ps | at most 5 | 0.05 | 0.08 | 0.01 |
| sleep wake_freq_error_ppm | at most 75 | 2.2 | 5.5 | 2.4 |
| sleep power_mw | 0.5 at tt only | | 0.114 | |
| dco band 0 code 0 | oscillates | not run | 431.75 MHz | not run |
| dco start_slope_ps_per_c | at most 2 | not run | 0.544 | not run |

Every crossing that failed before now meets its limit. Bands 2 and 1 hold 500 MHz at ff_hot_low. The dco bench was not rerun then at ss_cold, ss_low_rc and ff_high_rc, nor the sleep bench at ff_high_rc, and the next section gives those runs. lane_short was run at none of the crossings.

## Runs of the cheaper DCO path benches

The dco bench was then run at ss_cold, ss_low_rc and ff_high_rc and the sleep bench at ff_high_rc, with `python3 benches/crossed_corners.py dco --crossing X --out build/crossed/X` and `python3 benches/crossed_corners.py sleep --crossing ff_high_rc --out build/crossed/ff_high_rc_sleep`, on the tree of commit 8ebf7d9. Its blocks are those of commit 3291fec. Its benches tie the held inputs, clamp the ring's stop latch set for the operating point and fit the dco windows on the four data clocks (see the DCO note, Testbenches on the DCO path).

| Figure | Limit | ss_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| dco bands holding 500 MHz | | 13, 12 | 4, 5 | 11, 12 |
| dco band 0 code 0 | oscillates | 299.90 MHz | 399.82 MHz | 312.86 MHz |
| dco supply_ppm_per_mv | at most 50 | 12.94 | 16.05 | 14.71 |
| dco temp_ppm_per_c | | −62.81 | +131.29 | +245.01 |
| dco start_slope_ps_per_c | at most 2 | 0.214 | 1.681 | 1.354 |
| sleep warmup_ns | at most 24 | | | **26.0, not settled** |
| sleep iout error at the wake step | | | | −89 ppm |
| sleep wake_start_error_ps | at most 5 | | | 0.09 |
| sleep wake_freq_error_ppm | at most 75 | | | 8.8 |
| sleep power_mw | 0.5 at tt only | | | 0.040 |

Band 0 at code 0 gives only four rising edges of ck_d0 from 16 to 30 ns at ss_cold, one more than the bench asks for. start_slope_ps_per_c at ss_low_rc is 1.68, the closest of all runs to its limit of 2.

At ff_high_rc the DAC current comes up from below and is still 89 ppm low when the wake step arrives at 28 ns (−642 ppm at 18 ns, −221 ppm at 22 ns, −116 ppm at 26 ns), so the warm-up misses 24 ns. The cause is not isolated. The slow nodes that the DCO note names under SLEEP state and wake (the lower reference xl, its cascode line vcn and the bias core core_c) are the first place to look. The ring still starts from the held state, and the start and frequency errors meet their rows. The sleep bench of commit 550b183, before the changes to the benches, gives the same warm-up there (26.0 ns, not settled, with 0.09 ps and 6.0 ppm of wake error), so the miss comes from the blocks and not from the bench.

Each of the items above that is still open stands in `signoff/pending`. The retimer's shortest bench is lane_short, about half an hour of CPU a run, and it was not run at the crossings.
