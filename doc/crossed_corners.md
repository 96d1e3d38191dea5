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
| retimer | lane_short |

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

Every crossing that failed before now meets its limit. Bands 2 and 1 hold 500 MHz at ff_hot_low. The dco bench was not rerun then at ss_cold, ss_low_rc and ff_high_rc, nor the sleep bench at ff_high_rc, and the next section gives those runs.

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

Each of the items above that is still open stands in `signoff/pending`.

## Runs with the retimer keepers

The retimer's master latches then got clocked keepers (see Retimer in SLEEP), so lane_short and sleep were run at the crossings on commit 2737e56, on the schematic. Each crossing ran in its own folder, at most two runs at once:

```
python3 benches/crossed_corners.py lane_short --crossing X --out build/crossed_X
python3 benches/crossed_corners.py sleep --crossing ss_cold --crossing ff_hot_low --crossing ss_low_rc --crossing ff_high_rc --out build/crossed_sleep
```

Every lane_short run characterises the crossing from nothing, because the characterisation store is keyed on the corner, and then trains the logic on the model. The lane compares bits 40 to 127 of the PRBS7, which is 88 bits a run, so a run proves no error rate.

| Figure | Limit | ss_cold | ff_hot_low | ss_low_rc |
|---|---|---|---|---|
| `bits_matched`, latency, errors | 88 of 88 | 88, 6 bits, 0 | 88, 9 bits, 0 | 88, 6 bits, 0 |
| `first_good_ui` | | 10 | 5 | 8 |
| trained codes (ctle, band, code, start delay) | | 0, 12, 555, 57 | 0, 1, 518, 49 | 0, 4, 533, 63 |
| `eye_height_mv`, `eye_width_ui` | | 976.80, 0.940 | 1046.41, 0.940 | 1079.62, 0.950 |
| `energy_pj_per_bit` | 25 at tt only | 2.600 | 3.492 | 3.357 |
| `sampling_phase_bit40_ui`, `sampling_phase_bit127_ui` | | −0.105, −0.140 | −0.057, −0.105 | −0.048, −0.008 |
| `model_eye_height_mv`, `model_eye_width_ui` | | 1807.94, 0.500 | 1241.05, 0.780 | 1381.49, 0.740 |
| `model_eye_height_error_pct`, `model_eye_width_error_pct` | 20 on lane_long | 85.09, 46.81 | 18.60, 17.02 | 27.96, 22.11 |
| `model_phase_error_ui` | 0.04 at tt | **0.080** | 0.034 | 0.033 |
| `cpu_s` | | 2505 | 2235 | 2194 |

lane_short was not run at ff_high_rc, because the four runs of about 2300 CPU s each did not fit in the time available at two runs at once.

The sleep bench gave the figures below. At ss_cold, ff_hot_low and ss_low_rc the warm-up, start and frequency figures equal those of the runs on the redesigned ring, so the keepers change none of them. At ff_high_rc the sleep bench had last run before the ring was redesigned, when the warm-up took 18.4 ns.

| Figure | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| `power_mw` | 0.5 at tt only | 0.0369 | 0.1146 | 0.0556 | 0.0402 |
| `warmup_ns` | at most 24 | 16.217 | 21.587 | 19.643 | **26.000**, a lower bound |
| `wake_freq_error_ppm` | at most 75 | 2.2 | 5.5 | 2.4 | 6.0 |
| `wake_start_error_ps` | at most 5 | 0.05 | 0.08 | 0.01 | 0.09 |

### Waveforms

At all three crossings the lane behaves as at tt. Before the wake edge reaches the receiver (12.57 ns) fire, p0 and clk_div stay quiet, and fire rises 0.32 ns to 0.39 ns after it. The four data clocks (ck_d0 to ck_d3) swing from rail to rail, stay 500 ps apart, and are high for about 1.03 ns of their 2 ns period. The first ring cycle is long at ss_cold (2150 ps, against 2076 ps at tt) short at ff_hot_low (1922 ps) and 2047 ps at ss_low_rc, and from the fifth cycle on the period stays within 3 ps of 2000 ps. `rudi_measure frequency` on ck_d0 gives 500.21 MHz at ss_cold, 500.28 MHz at ff_hot_low and 499.77 MHz at ss_low_rc from 40 ns to 60 ns.

The retimed bits change 1.49 ns to 1.62 ns after each rising edge of clk_div at ss_cold 1.42 ns to 1.50 ns at ff_hot_low and 1.46 ns to 1.53 ns at ss_low_rc, so they are stable for about 2.4 ns before the next edge, as at tt. They swing from rail to rail. The CTLE output on the short channel at code 0 reaches ±0.55 V at ss_cold and ±0.69 V at ff_hot_low and ss_low_rc, against ±0.66 V at tt.

### What failed

- At ss_cold the model's sampling phase lies 0.080 UI before the lane's at bit 40 and 0.064 UI at bit 127, against the 0.04 UI that the project holds at tt, so `signoff sim` returns 1 for this run. The lane's own bits and eye are clean, so the figure that misses is the model's, not the receiver's. The offset is already there at the start. `rudi_measure start-latency` on the lane's slicer inputs and ck_d0 gives 4988 ps from the first upward crossing to the first ck_d0 edge, and `rudi_measure start-model` gives 4942 ps from the records at start-delay code 57, so the model releases the ring 46 ps (0.09 UI) early. The start-path records are measured four codes above the DCO records' anchor, which lies at band 13 (513 MHz) at ss_cold, while the logic trained band 12 code 555 (500 MHz). The ring's first edges take longer at the slower code. The same check gives the model 21 ps early at tt (records at band 9, lane at band 8) and 6 ps late at ff_hot_low and 4 ps late at ss_low_rc, where the records and the lane share a band (1 and 4). Measuring the start path at the trained band and code would likely close this.
- The model's eye on the short channel is 85% taller than the lane's at ss_cold, 28% at ss_low_rc and 19% at ff_hot_low (42% at tt). The CTLE compresses at full swing, most of all at 1.71 V and 0 °C where its output peaks at ±0.55 V, while the model's pulse is measured in small signal. This is the same cause as the miss of model_eye_height on lane_long at ss (see Link model characterisation, section AC response against a transient pulse).
- At ff_high_rc the DAC current is still 89 ppm below the settled deck's when the wake edge arrives, outside the 75 ppm band, so the sleep bench gives `warmup_settled = 0` and the row warmup misses. The block fails, not the bench, because the ring then starts within 0.09 ps and 6 ppm of the settled deck. A copy of the wake deck that holds the ring until 60 ns, with more nodes written, shows two slow tails in the DAC. The lower cascode line (`xdac.vcn`, which the low bits' cascode gates such as `g0` follow) starts 15 mV low after en and decays with a time constant of about 6 ns, and it is still 0.18 mV low 24 ns after en (26 ns in the deck). The lower reference (`xdac.xl`) overshoots by 0.44 mV at 20 ns and decays with about 8 ns. Together they leave iout 115 ppm below its final held value at 26 ns and 67 ppm at 30 ns in the deck. These are the poles that DCO, start gate and clock buffers (section SLEEP state and wake) already gives as slower than the warm-up budget, At the locked ff corner, which differs only in its low R and C, the warm-up takes 18.7 ns, so the kit's high R and C slow these poles. More current in the vcn branch and in the xl reference would shorten both. A longer default warm-up is no fix, because `warmup_ns` is held to 24 ns.

## Sleep runs on the faster DAC lines

The DAC's lower diode then lost its cascode, the bias line core_c got the full core current, and vcn got an added current while en is high (see DCO, start gate and clock buffers, section Design failures and fixes). The sleep bench was run at the four crossings on the blocks of commit d8c3627 (schematic), at most four runs at once:

```
python3 benches/crossed_corners.py sleep --crossing X --out build/crossed3/X_sleep
```

| Figure | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| `power_mw` | 0.5 at tt only | 0.0403 | 0.1205 | 0.0617 | 0.0440 |
| `warmup_ns` | at most 24 | 17.226 | 19.638 | 20.561 | 19.701 |
| iout error at the wake step | | +1 ppm | −5 ppm | +5 ppm | −4 ppm |
| `wake_freq_error_ppm` | at most 75 | 0.1 | 0.4 | 0.2 | 2.4 |
| `wake_start_error_ps` | at most 5 | 0.00 | 0.14 | 0.00 | 0.00 |

Every crossing meets the warm-up, and ff_high_rc, which gave 26.0 ns and did not settle on the earlier blocks, now gives 19.70 ns. There the DAC current still comes up from below, 1.5% low 8 ns after en while ib recovers from its kick, and it stays within 75 ppm from 21.7 ns on. At ff_hot_low it comes down from above, crosses to 1200 ppm below at 14 ns and returns from below. The first cycles after the wake step match those of the settled deck at ss_cold and ff_hot_low (the same first edge of ck_d0 within 1 ps and the same first four periods). The dco bench was run on the same blocks at three crossings with `python3 benches/crossed_corners.py dco --crossing X --out build/crossed3/X_dco`. ff_hot_low was not run again.

| Figure | Limit | ss_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| dco bands holding 500 MHz | | 13, 12 | 4, 5 | 11, 12 |
| dco band 0 code 0 | oscillates | 299.91 MHz | 399.83 MHz | 312.87 MHz |
| dco supply_ppm_per_mv | at most 50 | 11.83 | 16.37 | 10.42 |
| dco temp_ppm_per_c | | −62.73 | +130.95 | +244.85 |
| dco start_slope_ps_per_c | at most 2 | 0.213 | 1.681 | 1.354 |
| dco carry steps into codes 256, 768 and 512 (ppm) | | −2153, −1847, −1980 | −3536, −3446, −3675 | −1575, −2058, −1495 |

Band 0 and the start slope agree with the earlier blocks within one count of the last printed digit, and the temperature figure within 0.4 ppm/°C. The supply figure moved by −4.3 to +0.3 ppm/mV (ff_high_rc gave 14.71 before). The carry steps, read 8 ns after a one-code step while the DAC still relaxes, are larger than at tt and reach −0.37% at ss_low_rc (see the DCO note, Open items).

The dco bench was then run at ff_hot_low on commit 33cc95c, which holds the same blocks, with `python3 benches/crossed_corners.py dco --crossing ff_hot_low --out OUT`. Bands 2 and 1 hold 500 MHz, band 0 code 0 runs at 431.82 MHz, and the start slope is 0.008 ps/°C. The supply figure is 49.33 ppm/mV, just within its limit of 50 and three times that of any other corner, and its cause was not looked into. The temperature figure is +756.5 ppm/°C, and the carry steps into codes 256, 768 and 512 read −2228, −2694 and −2381 ppm.

## Short lane at ss_cold and ff_high_rc with the start path at the trained point

lane_short was then run at ss_cold and ff_high_rc on commit 86166e7, whose start path runs at the trained DCO point (see Lane bench, Codes from training). Its blocks are those of the runs with the retimer keepers, before the faster DAC lines above, which move the DAC's settled current by under 10 ppm. Each crossing ran in its own folder on the schematic, at the same time as the other:

```
python3 benches/crossed_corners.py lane_short --crossing X --out OUT_X
```

| Figure | Limit | ss_cold | ff_high_rc |
|---|---|---|---|
| trained codes (ctle, band, code, start delay) | | 7, 12, 555, 63 | 4, 11, 531, 61 |
| start paths at (band, code, start delay) | | 12, 555, 81, then 12, 554, 63 | 11, 531, 63, then 11, 531, 65 |
| `bits_matched`, latency, errors | 88 of 88 | 88, 6 bits, 0 | 88, 9 bits, 0 |
| `first_good_ui` | | 9 | 6 |
| `eye_height_mv`, `eye_width_ui` | | 959.55, 0.960 | 1383.25, 0.970 |
| `energy_pj_per_bit` | 25 at tt only | 2.598 | 3.523 |
| `model_eye_height_error_pct`, `model_eye_width_error_pct` | 20 on lane_long | 7.69, 2.08 | 6.67, 0.00 |
| `model_phase_error_ui` | 0.04 at tt | 0.021 | 0.003 |
| `cpu_s` | | 3078 | 3341 |

Both lanes carry every judged bit, and the model now follows the lane within 0.021 UI at ss_cold, where the start path at the records' anchor had left it 0.080 UI off. fire, p0 and clk_div swing at most 13 mV before the wake edge arrives at 12.57 ns, the four data clocks swing from rail to rail about 500 ps apart, and the first ring periods settle from 2150 ps (ss_cold) and 2058 ps (ff_high_rc) to within 2 ps of 2000 ps by the fifth cycle.

## What failed across the crossings

Over all the runs above, the crossings found four faults of the blocks and one of the model, and each was mended. The dco bench's supply figure also missed at every crossing in the first round, because the bench read it before the supply step had settled, and the bench now measures it settled (12.9 to 16.4 ppm/mV).

| Crossing | What failed | Mended by |
|---|---|---|
| ff_hot_low | band 0 gave no clock | the ring's redesign and the DAC's kick capacitor (DCO note), 431.75 MHz |
| ss_cold | start error from SLEEP 7.1 ps | the same changes, 0.05 ps |
| ss_low_rc | warm-up 25.1 ns | the same changes, 19.64 ns |
| ff_high_rc | warm-up 26.0 ns, the DAC's xl and vcn too slow | the faster DAC lines, 19.70 ns |
| ss_cold | model phase 0.080 UI on the short channel | the start path at the trained point, 0.021 UI |

The last run of each bench at each crossing meets its limits. Of these, the sleep bench at all four crossings and the dco bench at ss_cold, ss_low_rc and ff_high_rc ran on the present DAC lines, and the other runs on the blocks named in their sections. The figures that stay outside the specification at the crossings are those that stay open at the locked corners too (the carry transient and the other items of the DCO budget, the slicer's decision memory), and each stands in `signoff/pending`.
