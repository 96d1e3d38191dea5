# Lane bench

The lane bench carries a PRBS7 burst from the bench transmitter through a channel and the whole receiver, and it compares the bits on `dat` with those sent. The codes of the deck are those that the logic sets on silicon. The bench characterises the blocks at its own corner, writes the link model's parameter file, trains the Verilated logic on the model, and then runs the transistor deck once with the trained codes. The same characterisation and training, followed by the model's jitter-tolerance and burst-energy estimates, form the link_model bench.

The bench is `benches/lane.sh`, which checks its environment and runs `benches/lane_bench.py`. The lane deck is written by `benches/lane_decks.py`, and the analog top that it instantiates is `spice/rudi_rx.sp`. Every figure is measured by `rudi_measure`, `rudi_link` or `rudi_lane` (see Lane measurements and Link model). The Python only writes decks and files and runs the tools.

## Running it

| Bench | Command that signoff runs | Figures |
|---|---|---|
| lane_long | `bash benches/lane.sh long` | codes, bits, eye, energy, sampling phase and the model comparison on the long channel |
| lane_short | `bash benches/lane.sh short` | the same on the short channel |
| link_model | `bash benches/lane.sh link_model` | trained codes, `jtol_1mhz_uipp`, `burst_energy_ratio` |
| characterise | `bash benches/lane.sh characterise` | the characterisation alone (see Link model characterisation) |
| lane_sleep | `bash benches/lane.sh sleep`, from `make lane_sleep` | lane_long at tt started from SLEEP, outside CI |

While you work on a block, run one bench at one corner through signoff, after `make` has built the tools:

```
make
signoff sim signoff/rudi.toml lane_long --corner tt
signoff sim signoff/rudi.toml link_model --corner tt
```

signoff clears the bench's run folder when it starts, so two corners of one bench run at once need their own folders (`--out build/runs/lane_long_ff`).

You can also run the bench without signoff. Concatenate the leaf blocks into one netlist and set the variables that signoff would set, with a model header of the corner in place of `tt.spice`:

```
cat spice/{rx_term,bias,ctle,wakedet,start_delay,dco_dac,dco_ring,clkbuf,slicer,retimer}.sp > /tmp/leaf.sp
export SIGNOFF_HEADER=$PWD/tt.spice SIGNOFF_NETLIST=/tmp/leaf.sp
export SIGNOFF_DIR=/tmp/lane_tt SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25
bash benches/lane.sh long
```

| Variable | Meaning |
|---|---|
| `SIGNOFF_HEADER` | Model header of the corner. Every deck includes it. |
| `SIGNOFF_NETLIST` | Leaf blocks. Every deck includes it, or its behavioural copy. |
| `SIGNOFF_DIR` | Work folder. Decks, logs, waveforms, parameter files and the `.spiceinit` are written here and nowhere else. |
| `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP` | Corner name, supply and temperature. Without `SIGNOFF_VDD` the supply is read from the header's `vdd` parameter. |
| `RUDI_BEHAVIOURAL` | Development only. A space-separated list of leaf blocks, or `all`, whose subcircuits are replaced by the models in `benches/behavioural/` in the lane deck. |
| `RUDI_MEASURE` | Development only. Another `rudi_measure` program to use. |
| `RUDI_STORE` | Folder of the characterisation store (default `build/characterisation`), or `off` to measure every piece in the run folder and store nothing. |

Progress goes to stderr, with the CPU time of each ngspice run and tool. The figures go to stdout as `name = number`. The bench exits with 1 when a simulation, a measurement, a record source or a check fails, and with 2 when it is called wrongly.

## Steps

1. **Characterisation at the corner.** The bench measures every record of the model's parameter file on the transistor schematics at its corner and writes `params.txt` in its run folder. The DCO and offset records come from the functions of `benches/dco_path.py` and `benches/offset_params.py`, and the bench fails with the missing file or function named when a source is absent.
2. **Training on the model.** The Verilated logic is trained on that file (FREQ, OFFSET and START, with the CTLE code chosen by the model's eye). The DCO frequency is then measured on transistors at the trained band and code and 32 codes either side, and those points replace the band's points in `params_settled.txt`. The logic is trained again on that file, and its codes are the ones the bench uses. link_model stops here and prints the model's estimates.
3. **Transistor deck.** The whole lane runs once with the trained codes, starting with the CTLE biased and `en_clk` and `arm` low (see Lane deck).
4. **Checks and comparison.** The bench fails if `fire`, `p0` or `clk_div` moves before the wake edge arrives, aligns the received bits with those sent, and compares sent bits 40 to 127. The model's eye and sampling phase at the same codes are compared with the transistor lane's.

| Record | Measured by | Deck |
|---|---|---|
| `pulse`, `baseline` | `Characterisation.responses` of `benches/characterise.py` | AC sweep of channel, rx_term, bias and the loaded CTLE at every code, on the long channel (and the short one for lane_short) |
| `slicer_noise_rms` | `Characterisation.noise` | `.noise` at the long channel's best code |
| `start_latency`, `start_crossing`, `ctle_delay`, `start_cycle`, `power_active` | `Characterisation.start_path` | the whole top on the preamble at start-delay codes 32 and 96, with the DCO at the records' anchor point, the run at code 32 through bit 127 and 40 ring cycles |
| `dco`, `dco_supply_ppm_per_mv`, `dco_temp_ppm_per_c`, `start_slope_ps_per_c` | `model_records` of `benches/dco_path.py` | the DCO path after one start, at the band nearest 500 MHz and the bands either side (codes 0, 512 and 1023), a supply step, and the same start 10 °C away |
| `dco` of the search bands | `benches/lane_bench.py` on the DCO path | code 512 of every other band that the logic's band search can try |
| `slicer_trim_step`, `slicer_trim_range` | `trim_step_and_range` of `benches/offset_params.py` | `benches/slicer_trim.sp`, one slicer without mismatch |
| `slicer_offset_sigma`, `ctle_offset_sigma` | `recorded_sigmas` of `benches/offset_params.py` (link_model) | the recorded mismatch runs in `benches/offset_record.txt` |
| `power_sleep` | `benches/lane_bench.py` with `sleep_top_deck` of `benches/dco_path.py` | the whole receiver with every enable low and the codes held |
| `warmup` | the logic's default WARMUP_CYCLES, 3 reference cycles (24 ns) | none |

The band nearest 500 MHz is picked by the DC survey of the DAC current in every band (`survey_and_start_away`). The logic's band search tries code 512 at one band for each band bit, from band 8 down, then compares the band found with the next one up and searches the fine code in one of the two. The bench measures code 512 of every band that this search can try when the band found is the nearest one or the one below, so that training never asks for a band without a record.

## Characterisation store

The characterisation of a corner is the same whichever bench asks for it, so lane_long, lane_short and link_model share it through a store in `build/characterisation/`. Each piece is kept there under the SHA-256 of everything that determines it. A bench that finds its piece reads it, and a bench that does not measures it in its own run folder and stores it. The store lies outside `build/signoff`, so it survives signoff clearing its run folders. Remove the folder to start from an empty store.

| Piece | Arguments in the key | Read by |
|---|---|---|
| DCO records, with the DC survey and the search bands | reset band and code | every bench of the corner |
| CTLE responses | channel | every bench on that channel (the long channel is always characterised) |
| Noise | CTLE code of the long channel | every bench of the corner |
| First start path (latency runs at the anchor) | channel, chosen CTLE code and its pulse, DCO anchor point | benches on the same channel |
| Trim step and range, and the systematic slicer offset | none | every bench of the corner |
| SLEEP power | held codes | every bench of the corner |
| Trained point on the DCO path | band, code and measurement window | benches whose training gave the same band and code |
| Start path at the trained point | channel, chosen CTLE code and its pulse, trained band, code and frequency, start-delay codes | benches on the same channel that trained the same codes |

The mismatch sigmas of link_model, the training, the lane deck and the model estimates are always made by the bench itself.

Besides the piece's name and arguments, the key covers the content of these inputs:

- `$SIGNOFF_HEADER` and every file it includes, and the standard-cell library
- `$SIGNOFF_NETLIST` and the netlist in use (its behavioural copy when `RUDI_BEHAVIOURAL` is set), without their comment lines
- the hierarchy files `spice/slicer_bank.sp` and `spice/rudi_rx.sp`
- every `.py`, `.sp` and `.txt` file under `benches/`
- the `rudi_measure` and `ngspice` programs
- the corner name, vdd, and `SIGNOFF_PROCESS`, `SIGNOFF_VDD`, `SIGNOFF_TEMP` and `SIGNOFF_SEED`

Comment lines are left out of the netlists because signoff names the bench in the first line of the netlist it writes. No path of the project or of a run folder is part of the key, so two run folders of one corner share their pieces, while any change to an input (a fault patched into a copy of the project, for example) is a miss.

A piece is made under an exclusive `flock` on `KEY.lock`, so a second bench of the corner that asks for it meanwhile waits and then reads it. The piece is written to a temporary name and renamed into place once its step has finished. When the step fails nothing is stored, and a bench that was waiting measures the piece itself. A stored file that cannot be read is an error that names the file to remove.

Every hit and miss is logged on stderr with the first 16 digits of the key and the run folder that made the piece, and `build/characterisation/store.log` keeps the full keys. On a hit the piece's log lines are repeated after `store: |` and its figures are printed again on stdout, so a bench gives the same figures whether it measured a piece or read it. At the end the bench lists every piece as measured here or read from the store, with the CPU time it cost the run that made it. `make test` runs `tests/charac_cache_test.py`, which checks that a changed netlist, argument, corner or bench source is a miss, that a hit returns the stored piece, that a failed step stores nothing, and that a second run waits for the lock and then reads the piece, or measures it itself when the first run failed.

## Codes from training

| Code | Source |
|---|---|
| CTLE code | The code with the best model eye among those with a start latency, which is the long (or short) channel's best linear eye |
| DCO band and code | The logic's frequency acquisition on the model, repeated on the table with each trained point measured until the trained code is a measured point, and once more on the records of the start path at that point |
| Start-delay code | The logic's start calibration on the model, which centres the data clocks on the model's eye |
| Trims of d0 to d3 and e0 to e3 | The logic's offset calibration on the model |

The codes are printed as `ctle_code`, `dco_band`, `dco_code`, `sd_code` and `trim_d0` to `trim_e3`.

The slicers of the transistor lane have no mismatch, so the model that trains the lane must not draw random offsets. For the lane benches the parameter file has `slicer_offset_sigma 0` and `ctle_offset_sigma 0`, and `rudi_lane train --slicer-offset V` gives each of the eight model slicers the systematic offset V of the slicer at the corner. V is measured on the same run of `benches/slicer_trim.sp` that gives the trim step: the input at which a slicer at trim 0 switches is −V (`rudi_measure thresholds`, `threshold_zero_mv`). The first CTLE stage has no mismatch either, and its systematic offset is already in the measured baseline, so the model adds none. `rudi_lane` refuses a file with a non-zero sigma. link_model trains with `rudi_link train`, which draws the mismatch of seed 1 from the recorded sigmas.

## Model against the lane

`rudi_link eye` gives the model's eye at the slicer inputs over bits 40 to 127 at the trained CTLE code, and the sampling phase of its open-loop ring at the trained band, code and start-delay code on the settled table. `rudi_measure model-error` compares them with the lane's eye and sampling phase.

| Figure | Meaning |
|---|---|
| `model_eye_height_mv`, `model_eye_width_ui` | Model eye at the slicer inputs, bits 40 to 127 |
| `model_sampling_phase_bit40_ui`, `model_sampling_phase_bit127_ui` | Model data clock edge less the model eye centre |
| `model_eye_height_error_pct`, `model_eye_width_error_pct` | Magnitude of model less lane, in percent of the lane's figure |
| `model_phase_error_ui` | Largest magnitude of model less lane sampling phase, at bits 40 and 127 |

The rows model_eye_height and model_eye_width (at most 20%) read lane_long. The rows model_phase_error_long (lane_long at every corner) and model_phase_error_short (lane_short at tt) hold `model_phase_error_ui` to at most 0.04 UI.

The model's sampling phase is built from three records that the characterisation measures in the whole receiver on the preamble, in the long start-path run at the trained DCO point and the start-delay code of the first training: the first crossing at the slicer inputs after the wake edge (`start_crossing`), the delay of the transient eye against the pulse superposition (`ctle_delay`) and the periods of the ring's first 40 cycles (`start_cycle`). The start latency then places the first ck_d0 edge, and the settled table at the trained code scales the ring. Every term is thus taken from a transistor run of the same lane, and none is fitted to the lane run that it is compared with.

## link_model

link_model runs steps 1 and 2 on the long channel with the recorded mismatch sigmas, then `rudi_link jtol` and `rudi_link burst` on `params_settled.txt`. It fails at once when `benches/offset_record.txt` is missing.

| Figure | Meaning |
|---|---|
| `jtol_plus200_uipp`, `jtol_minus200_uipp`, `jtol_1mhz_uipp` | Sinusoidal jitter at 1 MHz that passes at +200 and −200 ppm, and the worse of the two |
| `jtol_bits_simulated` | Bits simulated by the model for the jitter sweep |
| `power_active_mw`, `power_sleep_mw`, `warmup_ns` | The inputs of the burst energy, from this run's transistor decks and the default warm-up |
| `burst_energy_ratio` | Energy per bit at 1% utilisation in 1 µs bursts over the active figure |

The jitter tolerance is an estimate at a bit error rate of 10⁻¹² with 0.02 UI rms random jitter. Each amplitude is one burst of 6000 bits whose data samples after bit 2000 give their deterministic phases against the eye, and the error rate is extrapolated from those phases with Gaussian tails (see Link model, Estimates). It is not a count of errors.

## Lane deck

The deck contains the transmitter of `benches/tx.py` (seed 1, 167 bits), the channel of `benches/channel.sp` and `rudi_rx`. Each of the seven supplies of `rudi_rx` has its own `{vdd}` source, so every block current can be read. Logic inputs come from kit standard cells: static levels from a `sky130_fd_sc_hd__conb_1` tie cell, and the enables, `en_clk` and `arm` from `sky130_fd_sc_hd__buf_2` cells whose inputs step with a 50 ps edge. Every output of `rudi_rx` is loaded with 2.5 fF, one standard-cell input. Each slicer gets its own trained trim.

| Time | Event |
|---|---|
| 0 | en_bias and en_ctle high, settled in the operating point. en_clk, arm, force and cal low. |
| 3 ns | en_clk rises |
| 5 ns | arm rises |
| 12 ns | wake edge at the transmitter |
| 12 ns + flight | wake edge at the receiver (about 14.3 ns on the long channel) |
| end | 27 UI after sent bit 127 reaches the peak of its pulse at the slicer inputs |

`rudi_measure arrival` takes the wake edge to reach the receiver at the first sample after 100 ps before the edge leaves the transmitter where the pad voltage `rxp - rxn` has risen by 10% of its level there, and it gives the peak-to-peak swing of `fire`, `p0` and `clk_div` up to that instant. The bench fails when arm rises less than 5 ns before the arrival, when any of the three swings by more than vdd/2 before it, or when `fire` is low at the end of the run.

The bits are then measured with `rudi_measure`. `words` reads `dat0` to `dat7` at each rising edge of `clk_div`, `align` finds the latency and compares sent bits 40 to 127, `eye` measures the CTLE output over the same bits, and `phase` compares the rising edges of `ck_d0` to `ck_d3` with the eye centre at bits 40 and 127. The energy is the average of the summed supply power of `rudi_rx` from the arrival of the wake edge to the end (`average`), times one UI.

| Figure | Meaning |
|---|---|
| `bits_matched` | Sent bits 40 to 127 that match on `dat` |
| `first_good_ui` | First sent bit from which every bit up to 127 matches |
| `eye_height_mv`, `eye_width_ui` | Eye at the slicer inputs over bits 40 to 127 |
| `energy_pj_per_bit` | Supply energy of the analog blocks per bit, after the wake edge |
| `simulated_ui` | UI simulated after the wake edge at the transmitter |
| `sampling_phase_bit40_ui`, `sampling_phase_bit127_ui` | Data clock edge less the eye centre, in UI, positive when late |

## Start from SLEEP

`make lane_sleep` runs lane_long at tt from the state that a burst really starts in: every enable low in the operating point, the slicer latches resolved (with equal inputs the operating point would leave them balanced), the codes of the training held. The enables and `en_clk` rise at 1 ns, as the logic raises them when WARMUP begins, `arm` rises after the default warm-up of 24 ns, and the wake edge leaves the transmitter at 31 ns, so that it arrives more than 5 ns after arm. The bench configuration is `benches/lane_sleep.toml`, and the target plots the waveforms to `build/lane_sleep.png`.

## Results

Every figure below comes from the transistor schematic (no block is drawn yet), and the model figures come from the link model on the parameter file that the same run wrote. Each run is `signoff sim signoff/rudi.toml BENCH --corner C` on the tree of the commit named.

### Start path where the training goes back

In the CI run of commit a33970b the trainings at ff went round between two start-delay codes. The start path at start-delay code 61 led the logic to 59, the start path at 59 led it back to 61, and the lane ran at 61 while the model used the records of the run at 59, so `model_phase_error_ui` was 0.049. The bench now stops when the last training returns to the codes of an earlier start path, and takes that run's records again from the store. The model and the lane then share the start-delay code, and no start path is added.

| Figure | lane_long ff, CI run of a33970b | lane_long ff, commit 86166e7 |
|---|---|---|
| Lane codes, start paths run | 12, 3, 528, 61; at 61 and 59 | 12, 3, 528, 61; at 61 and 59 |
| Records used by the model | start path at 59 | start path at 61 |
| bits_matched, eye | 88, 383.06 mV, 0.900 UI | 88, 383.06 mV, 0.900 UI |
| Sampling phase at bits 40 and 127, lane | +0.055, +0.011 UI | +0.055, +0.011 UI |
| Sampling phase at bits 40 and 127, model | +0.035, −0.038 UI | +0.060, +0.024 UI |
| model_phase_error_ui | 0.049 (misses) | 0.014 |
| model_eye_height_error_pct, model_eye_width_error_pct | 1.36, 2.22 | 1.39, 1.11 |

The run on commit 86166e7 is `signoff sim signoff/rudi.toml lane_long --corner ff` on the schematic, on an empty store, and took 3185 s of CPU because it made every piece itself. Its lane run is the same deck as in CI, so its lane figures are equal. The trainings at tt and ss did not go back in the CI run, so the change leaves their runs as they were. Note that at ff the records of each of the two start paths train the logic onto the other's start-delay code, two steps away.

### Runs with the start path at the trained point

Each run is `signoff sim signoff/rudi.toml BENCH --corner C --out build/runs/NAME` on the schematic, lane_long tt and ss and lane_short tt on commit 92f50b4 and the second ss run and the ff run on commit d4c834c, which runs the start path again where the last training moves the codes. At tt the last training kept the codes of the start path, so commit d4c834c runs the same steps there. lane_long tt started on an empty store, and lane_short tt read the corner's pieces that lane_long tt had made.

| Figure | lane_long tt | lane_long ss, 92f50b4 | lane_long ss, d4c834c | lane_long ff, d4c834c | lane_short tt |
|---|---|---|---|---|---|
| Trained codes (CTLE, band, code, start delay), trims all 0 | 10, 8, 580, 45 | 9, 12, 541, 61 | 9, 12, 540, 61 | 12, 3, 528, 59 | 0, 8, 580, 48 |
| Start path at (band, code, start delay) | 8, 580, 45 | 12, 541, 57 | 12, 541, 57, then 12, 541, 61 | 3, 528, 51, then 3, 528, 61 | 8, 580, 48 |
| Trained points measured, start paths run | 2, 1 | 2, 1 | 3, 2 | 2, 2 | 2, 1 |
| bits_matched, first_good_ui | 88, 7 | 88, 9 | 88, 8 | 88, 6 | 88, 7 |
| Eye at the slicer inputs | 460.4 mV, 0.880 UI | 701.4 mV, 0.900 UI | 703.2 mV, 0.900 UI | 377.6 mV, 0.900 UI | 1140.2 mV, 0.950 UI |
| Model eye | 537.1 mV, 0.830 UI | 848.5 mV, 0.800 UI | 848.5 mV, 0.800 UI | 389.7 mV, 0.900 UI | 1615.7 mV, 0.620 UI |
| model_eye_height_error_pct, model_eye_width_error_pct | 16.66, 5.68 | 20.98 (misses), 11.11 | 20.67 (misses), 11.11 | 3.19, 0.00 | 41.70, 34.74 |
| Sampling phase at bits 40 and 127, lane | −0.002, −0.020 UI | +0.004, −0.037 UI | +0.011, −0.022 UI | −0.004, −0.072 UI | −0.076, −0.114 UI |
| Sampling phase at bits 40 and 127, model | +0.003, −0.014 UI | +0.010, +0.011 UI | +0.015, −0.007 UI | +0.035, +0.003 UI | −0.076, −0.113 UI |
| model_phase_error_ui | 0.006 | 0.049 (misses) | 0.015 | 0.075 (misses) | 0.001 |
| energy_pj_per_bit | 3.161 | 2.889 | 2.887 | 3.868 | 3.179 |
| CPU, all child processes | 2333 s | 2233 s | 2882 s | 3196 s | 1348 s |

At tt the lane's first 36 ring periods lie within 0.1 ps of those of the start-path run at the same codes, and its start latency equals the record at start-delay code 45. At ss the second start path ran at code 541 and start-delay code 61, the last training then moved to code 540, and the lane there still agreed within 0.015 UI. At ff the second start path ran at start-delay code 61, the last training moved to 59, and the row misses at 0.075 UI: the lane's first ck_d0 edge came 5 ps before the model's (3639.4 ps of start latency against 3644.2 ps), and its ring then ran fast enough to sample 20 ps early at bit 40 and 38 ps early at bit 127, as at ss on commit 92f50b4. A start-delay code two steps away from the start path's is enough to move the ring's timing at reltol 1e-3 by that much. The same two codes went round in the CI run of commit a33970b (see Start path where the training goes back). Note what the rows now test. Because the start path runs at the lane's codes, the model's sampling phase reproduces a transistor run of the same receiver at the same codes, and the rows check the model's use of the records (crossing, CTLE delay, latency, first cycles and the settled table) rather than its interpolation between codes. The short lane's model eye is 42% taller than the lane's, because the pulse of code 0 assumes a linear CTLE that compresses at full swing (see Link model characterisation).

### Runs on the redesigned ring

These runs are on commit 4027770, whose ring has the faster clamp on iout, the pinned held stage and the gated level shifters (see the DCO note). Its ring runs about 4% slower at a given current than before, so 500 MHz lies in band 8 at tt, 12 at ss and 3 at ff. The benches of each corner ran at the same time and shared the characterisation store with the link_model runs of `make params`, so each CPU figure holds only the pieces that the bench made itself.

| Figure | lane_long tt | lane_long ss | lane_long ff | lane_short tt |
|---|---|---|---|---|---|
| Trained codes (CTLE, band, code, start delay), trims all 0 | 10, 8, 578, 47 | 9, 12, 540, 59 | 12, 3, 528, 57 | 0, 8, 578, 48 |
| bits_matched, first_good_ui | 88, 6 | 88, 8 | 88, 6 | 88, 7 |
| Eye at the slicer inputs | 471.5 mV, 0.880 UI | 698.9 mV, 0.900 UI | 376.5 mV, 0.900 UI | 1137.5 mV, 0.950 UI |
| Model eye | 537.2 mV, 0.820 UI | 848.9 mV, 0.800 UI | 389.4 mV, 0.890 UI | 1615.7 mV, 0.620 UI |
| model_eye_height_error_pct, model_eye_width_error_pct | 13.93, 6.82 | 21.46 (misses), 11.11 | 3.43, 1.11 | 42.04, 34.74 |
| Sampling phase at bits 40 and 127, lane | +0.076, +0.140 UI | −0.045, −0.047 UI | −0.023, −0.084 UI | −0.062, −0.087 UI |
| Sampling phase at bits 40 and 127, model | −0.004, −0.037 UI | −0.020, −0.038 UI | +0.014, −0.074 UI | −0.109, −0.139 UI |
| model_phase_error_ui | 0.177 (misses) | 0.024 | 0.037 | 0.052 (misses) |
| energy_pj_per_bit | 3.166 | 2.884 | 3.868 | 3.179 |
| CPU, all child processes | 419 s | 598 s | 750 s | 996 s |

At tt the logic first trained band 8 code 556, the DCO table was measured on transistors at codes 524, 556 and 588, and the logic retrained on it to code 578. From bit 40 to bit 127 the lane then drifts 0.064 UI late and the model 0.033 UI early, so the lane's ring runs about 1100 ppm slower than the model's. Code 578 was not measured and lies beyond the carry into code 576, so the straight line between 556 and 588 is the likely cause, but the table there has not been measured. The same codes serve lane_short at tt, which accounts for part of its miss. The rows model_phase_error_long (tt) and model_phase_error_short stay open, and so does model_eye_height at ss, where the small-signal pulse overstates the eye of a compressed CTLE by 21.5%.

`make lane_sleep` on the same commit started the trained lane_long at tt from SLEEP, with the same codes. The wake edge reached the receiver at 33.33 ns, fire, p0 and clk_div swung 15, 2 and 0 mV before it, and the lane matched 88 of 88 bits with first_good_ui 6 and an eye of 472.0 mV and 0.880 UI at the slicer inputs. The bench then stopped in its energy figure, because the averaging window ended at tstop and the run's last sample lay just before it. The window now ends at 0.999 of tstop, and the run with the start path at the trained point below gives every figure.

### Runs before the DAC change

| Figure | lane_long tt | lane_long ss | lane_long ff |
|---|---|---|---|---|---|
| Trained codes (CTLE, band, code, start delay, trims) | 10, 7, 510, 67, all 0 | 9, 11, 485, 50, all 0 | 12, 1, 521, 69, all 0 |
| DCO at the first trained code, DCO path (MHz) | 500.036 (code 510) | 499.962 (code 484) | 500.085 (code 522) |
| bits_matched, first_good_ui | 88, 8 | 88, 9 | 88, 7 |
| Eye at the slicer inputs | 466.1 mV, 0.880 UI | 716.0 mV, 0.900 UI | 380.8 mV, 0.900 UI |
| Model eye | 538.3 mV, 0.840 UI | 849.0 mV, 0.800 UI | 389.6 mV, 0.890 UI |
| model_eye_height_error_pct, model_eye_width_error_pct | 15.5, 4.6 | 18.6, 11.1 | 2.3, 1.1 |
| Sampling phase at bits 40 and 127, lane | +0.043, −0.371 UI | −0.439, −0.416 UI | +0.012, +0.010 UI |
| Sampling phase at bits 40 and 127, model | +0.003, −0.002 UI | +0.008, −0.001 UI | 0.000, +0.006 UI |
| model_phase_error_ui | 0.370 (fails) | 0.448 (fails) | 0.012 |
| Quiet start-up | met | fails: p0 and clk_div move when en_clk rises | met |
| energy_pj_per_bit | 3.198 | 2.928 | 3.913 |
| SLEEP power of the receiver | 40.7 µW | 181.8 µW | 49.4 µW |
| Slicer systematic offset, trim step | 0.000 mV, 1.945 mV | 0.000 mV, 1.495 mV | 0.000 mV, 2.418 mV |
| CPU, all child processes | 1595 s | 1573 s | 1994 s |

The tt run was made on commit 95bf156, and the ss and ff runs on commit d3b9df4 (ff with `--out build/runs/lane_long_ff`), all before the later change of dco_dac was merged. The systematic offset of a slicer without mismatch is below 1 µV at every corner, so every trained trim is 0. In every run the logic trained in 5 bursts, and the second training on the settled table moved the fine code by at most one step.

CPU seconds by step of lane_long at tt: DCO survey, records and search bands 623, CTLE responses 79, noise 7, start path 152, offset records 81, SLEEP power 28, two trainings 2.5, trained-code DCO deck 217, lane deck and its measurements 405, in all 1595 s (26.6 minutes), against 13 CPU minutes planned. The DCO records are the largest part at every corner (558 s at ss, 816 s at ff).

### Model against the lane with the start-path records

| Figure | lane_long tt | lane_long ss |
|---|---|---|
| Trained codes (CTLE, band, code, start delay, trims) | 10, 7, 516, 79, all 0 | 9, 11, 498, 63, all 0 |
| `start_crossing`, `ctle_delay` | 2580.5 ps, 25.0 ps | 2605.9 ps, 30.0 ps |
| Ring in the whole receiver over cycles 21 to 40, against the DCO path at code 516 | 338 ppm slow | 144 ppm slow |
| Sampling phase at bits 40 and 127, lane | +0.012, +0.052 UI | −0.030, −0.041 UI |
| Sampling phase at bits 40 and 127, model | −0.005, +0.029 UI | −0.033, −0.037 UI |
| model_phase_error_ui | 0.022 | 0.004 |
| Eye, lane and model | 463.6 mV, 0.880 UI and 537.1 mV, 0.830 UI | 700.3 mV, 0.900 UI and 848.5 mV, 0.800 UI |
| model_eye_height_error_pct, model_eye_width_error_pct | 15.85, 5.68 | 21.17 (misses 20), 11.11 |
| Quiet start-up, bits_matched, first_good_ui | met, 88, 7 | met, 88, 9 |
| CPU, all child processes | 2195 s | 2049 s |

Both runs are `signoff sim signoff/rudi.toml lane_long --corner C` on commit 7e0999e, on the schematic. The model figures come from the link model on the parameter file of the same run. The error left at tt is mostly the start latency between the two measured start-delay codes: the lane took 4579 ps from its first crossing to its first ck_d0 edge at code 77 in the run of commit d476660, where the straight line between codes 32 and 96 gives 4586 ps. At ss the model eye is 21% taller than the lane's, because the CTLE compresses at full swing (see Link model characterisation, AC response against a transient pulse), so the row model_eye_height misses there although the phase agrees. lane_long was not run at ff with these records for lack of time.

### link_model

| Figure | link_model tt |
|---|---|
| Trained codes (CTLE, band, code, start delay) | 10, 7, 513, 67 |
| Trims d0 d1 d2 d3 e0 e1 e2 e3 (mismatch of seed 1) | −6 −7 −6 −1 −6 3 −5 −3 |
| DCO at the trained code, DCO path (MHz) | 499.976 (code 481: 495.268, code 545: 503.920) |
| jtol_plus200_uipp, jtol_minus200_uipp | 0.850, 0.875 |
| jtol_1mhz_uipp | 0.850 (at least 0.3) |
| jtol_bits_simulated | 144000 |
| power_active_mw, power_sleep_mw, warmup_ns | 6.453, 0.044, 24 |
| burst_energy_ratio | 1.72 (at most 3) |
| CPU, all child processes | 1349 s |

The run is `signoff sim signoff/rudi.toml link_model --corner tt` on commit 2286db4, with the merged dco_dac change and the recorded offsets (slicer_offset_sigma 8.74 mV, ctle_offset_sigma 11.07 mV). The jitter figures are model figures on transistor characterisation. The error rate behind them is extrapolated from the 144000 simulated bits with 0.02 UI rms random jitter, not counted. CPU seconds by step: DCO survey, records and search bands 705, CTLE responses 93, noise 10, start path 177, offset records 80, SLEEP power 29, trained-code DCO deck 250, training, jitter tolerance and burst energy 6, in all 1349 s (22.5 minutes), against about 5 planned. link_model at ss (`signoff sim signoff/rudi.toml link_model --corner ss`, commit 32e0eb9, 1183 s of CPU) trained CTLE code 9, band 11 code 490 (500.161 MHz at code 491 on the DCO path), start-delay code 50, and gave jtol_1mhz_uipp 0.787 from 132000 model bits, and burst_energy_ratio 5.29 from 5.93 mW active and 254 µW in SLEEP, which misses the row's limit of 3 because of the SLEEP power at ss. link_model was not run at ff, and lane_short was not run with the trained codes, for lack of time.

### CPU with the characterisation store

The runs below were made with the store, each with `signoff sim signoff/rudi.toml BENCH --corner C --out build/runs/NAME`, the tt runs on commit 98af495 and the ss runs on commit 4a3ee64. At each corner lane_long and link_model were started at the same time on an empty store, and at tt lane_short and a second link_model were run afterwards on the filled store. The runs without the store are those of commit 6ad046f, except link_model at ss (commit 32e0eb9) and lane_short (CI run of commit 9109b9e). CPU is that of every child process of the bench.

| Bench | Pieces read from the store | CPU | CPU without the store |
|---|---|---|---|
| link_model tt, started with lane_long | SLEEP power | 1255 s | 1325 s |
| lane_long tt, started with link_model | 6 of 7 (all but SLEEP power) | 440 s | 1734 s |
| link_model tt on the filled store | 7 of 7 | 6 s | 1325 s |
| lane_short tt on the filled store | 6 of 8 (all but the short channel's responses and start path) | 693 s | about 1800 s |
| link_model ss, started with lane_long | 4 of 7 | 786 s | 1183 s |
| lane_long ss, started with link_model | 3 of 7 | 863 s | 1654 s |

The two benches started together shared the work: link_model measured the DCO records, the long channel's responses, the noise, the start path, the trim step and the DCO table at the trained codes, lane_long measured the SLEEP power, and each waited for the other's pieces. Both trained band 7 code 516, so the DCO table at the trained codes was measured once. Every figure equals that of the bench run alone on commit 6ad046f. lane_long gave bits_matched 88, first_good_ui 7, an eye of 469.81 mV and 0.880 UI, 3.210 pJ/bit and model_phase_error_ui 0.109, and link_model gave jtol_1mhz_uipp 0.812 and burst_energy_ratio 1.7216 in both of its runs. lane_short gave bits_matched 88 and model_phase_error_ui 0.848, as in the CI run of 9109b9e. The two benches started together cost 1695 s of CPU, against 3059 s alone.

At ss the two benches split the pieces between them instead of waiting, and both trained band 11 code 499, so the DCO table at the trained codes was again measured once. Every figure of lane_long at ss equals that of commit 6ad046f (bits_matched 88, first_good_ui 9, an eye of 721.17 mV and 0.900 UI, model_phase_error_ui 0.126), and link_model gave jtol_1mhz_uipp 0.775 from 138000 model bits and burst_energy_ratio 4.09. The pair cost 1649 s, against 2837 s alone.

At each corner the first bench pays for the shared pieces, so lane_long costs what it did alone, link_model costs a few seconds when its training gives the same band and code as the lane's (about 4 more minutes for the DCO table otherwise), and lane_short pays only for the short channel's responses and start path and its lane deck.

## Earlier runs

The runs below were made before the codes came from training, when the bench searched its own CTLE code, DCO band and code, one trim for all slicers and the start-delay code.

| Run | Transistor blocks | bits_matched | first_good_ui | Eye | Energy | Phase at 40 and 127 | ngspice CPU |
|---|---|---|---|---|---|---|---|
| lane_long, tt, `RUDI_BEHAVIOURAL=all` | none | 88 | 1 | 251 mV, 0.88 UI | 2.84 pJ/bit | −0.013, −0.007 UI | 266 s |
| lane_long, tt | rx_term | 88 | 1 | 252 mV, 0.88 UI | 2.84 pJ/bit | −0.012, −0.006 UI | 289 s |
| lane_long, tt | rx_term, bias | 88 | 1 | 252 mV, 0.88 UI | 2.86 pJ/bit | 0.008, 0.013 UI | 213 s |
| lane_long, tt | rx_term, bias, ctle | 88 | 1 | 525 mV, 0.92 UI | 2.85 pJ/bit | 0.001, 0.006 UI | 368 s |
| lane_long, tt | rx_term, bias, ctle and wakedet | 88 | 1 | 525 mV, 0.92 UI | 2.85 pJ/bit | 0.011, 0.016 UI | 391 s |
| lane_long, tt | and start_delay | 88 | 5 | 525 mV, 0.92 UI | 2.84 pJ/bit | 0.008, 0.014 UI | 765 s |
| lane_long, tt | and slicer | 88 | 5 | 522 mV, 0.92 UI | 3.22 pJ/bit | −0.054, −0.051 UI | 2702 s |
| lane_long, tt | and dco_dac | fails: no clock edge from the behavioural ring on the transistor DAC | | | | | |
| lane_long, tt | and dco_ring | 88 | 7 | 517 mV, 0.91 UI | 3.22 pJ/bit | −0.078, +0.012 UI | 1087 s |
| lane_long, tt | and clkbuf (all but retimer) | 88 | 6 | 513 mV, 0.93 UI | 3.34 pJ/bit | −0.057, −0.030 UI | 880 s |
| lane_long, tt | all ten | 88 | 6 | 513 mV, 0.92 UI | 3.30 pJ/bit | −0.078, −0.015 UI | 861 s |
| lane_long, tt, `signoff sim` | all ten | 88 | 6 | 513 mV, 0.92 UI | 3.30 pJ/bit | −0.078, −0.015 UI | 864 s |
| lane_long, ss | all ten | 88 | 8 | 638 mV, 0.90 UI | 2.82 pJ/bit | −0.099, +0.024 UI | 842 s |
| lane_long, ff | all ten | 88 | 6 | 334 mV, 0.84 UI | 3.99 pJ/bit | −0.072, −0.006 UI | 969 s |
| lane_short, tt | all ten | 88 | 5 | 1098 mV, 0.96 UI | 3.32 pJ/bit | 0.005, 0.051 UI | 830 s |

Every figure in this table comes from the schematic (no block is drawn yet). The first six rows used the earlier code search (a transient PRBS burst for the CTLE code and a transient eye for the start-delay reference). On the long channel at tt the bench chose CTLE code 11, DCO band 7 and code 476 (499.98 MHz on the DCO deck), start-delay code 41 and trim 0, and on the short channel CTLE code 3 and start-delay code 50 with the same DCO codes and trim. The runs from the slicer swap on were made with the bench as it stands, each with `benches/lane.sh` on a copy of the project tree and `RUDI_BEHAVIOURAL` naming the blocks still behavioural. With the slicers in transistors and the clock blocks behavioural, the run took about three times the CPU of the all-transistor deck. With the transistor DAC and the behavioural ring, the DCO characterisation saw no clock edge after start and the bench failed. The cause was not looked into, because the behavioural ring leaves the lane once dco_ring is swapped in, and the lane passes again from then on. The ss and ff rows used the model headers that signoff writes for those corners.

The all-transistor run at tt takes 864 s of ngspice CPU and 14.5 minutes of wall time, against about 9 CPU minutes planned. The main transient takes about half of it and each start-delay run about 110 s.

The sampling phase at bit 40 is 0.08 UI early. About 0.05 UI of it comes from the linear eye centre, which lies 27 ps before the centre of the transient eye at this code, and the rest from the ring running slightly slow in the full deck (the drift to bit 127 is 0.06 UI).

### Run from SLEEP

`make lane_sleep` was run again on the faster DAC lines, on the blocks, benches and model of commit a607be4, on the schematic, beside the lane benches of the same tree, whose store gave it all ten characterisation pieces. The logic trained CTLE code 11, band 8 code 580 and start-delay code 49, with every trim 0, and the start paths ran at start-delay codes 57 and 47. The wake edge reached the receiver at 33.33 ns, and fire, p0 and clk_div swung 15, 2 and 0 mV before it.

| Figure | lane_long tt from SLEEP |
|---|---|
| bits_matched, first_good_ui, bit errors | 88, 6, 0 (latency 8 bits) |
| Eye at the slicer inputs, lane and model | 517.3 mV and 0.920 UI, 504.8 mV and 0.920 UI |
| Sampling phase at bits 40 and 127, lane and model | +0.011 and −0.005 UI, +0.026 and −0.026 UI |
| model_phase_error_ui | 0.021 |
| Energy after the wake edge | 3.220 pJ/bit |
| CPU, all child processes | 544 s |

In the plot (`build/lane_sleep.png`) `iout` overshoots to about 1.35 V after the enables and settles within about 8 ns, `arm` rises at 25 ns, `fire` follows the wake edge at 33.3 ns, `start` rises about 2.3 ns later, and `ck_d0` and `clk_div` run from 37.6 ns. The data clocks are high while en_clk is low, and ck_d0 falls when en_clk rises at 1 ns (see the DCO note, Clock buffers).

The run below was made on the benches and model of commit 80bb949, before the faster DAC lines.

`make lane_sleep` was run again with the start path at the trained point and the scaled CTLE pulses, on the benches and model of commit 80bb949, on the schematic. The logic trained CTLE code 11, band 8 code 580 and start-delay code 47, with every trim 0. The wake edge reached the receiver at 33.33 ns, and fire, p0 and clk_div swung 15, 2 and 0 mV before it.

| Figure | lane_long tt from SLEEP |
|---|---|
| bits_matched, first_good_ui | 88, 6 |
| Eye at the slicer inputs, lane and model | 511.7 mV and 0.920 UI, 504.8 mV and 0.920 UI |
| model_eye_height_error_pct, model_eye_width_error_pct | 1.33, 0.00 |
| Sampling phase at bits 40 and 127, lane and model | −0.012 and −0.070 UI, −0.015 and −0.058 UI |
| model_phase_error_ui | 0.011 |
| Energy after the wake edge | 3.207 pJ/bit |
| CPU, all child processes | 1861 s, with 6 of 10 pieces read from the store |

In the plot (`build/lane_sleep.png`) `iout` settles within about 10 ns of the enables, `arm` rises at 25 ns, `fire` follows the wake edge at 33.3 ns, `start` rises about 2 ns later, and `ck_d0` and `clk_div` run from about 37.5 ns. The `arm` net dips to about 1.6 V for a moment when `fire` rises, which its drivers recover at once.

The earlier run below was made before the trained point was characterised.

| Figure | lane_long tt from SLEEP |
|---|---|
| Trained codes (CTLE, band, code, start delay, trims) | 10, 7, 513, 67, all 0 |
| Wake edge at the receiver | 33.33 ns, 8.3 ns after arm |
| fire, p0, clk_div before it | 15 mV, 2 mV, 0 mV of swing |
| bits_matched, first_good_ui, bit errors | 88, 8, 0 (latency 7 bits) |
| Eye at the slicer inputs | 466.6 mV, 0.880 UI |
| Sampling phase at bits 40 and 127, lane | +0.039, −0.369 UI |
| Model eye, model phase at bits 40 and 127 | 538.1 mV, 0.830 UI, +0.006, +0.012 UI |
| model_eye_height_error_pct, model_eye_width_error_pct, model_phase_error_ui | 15.3, 5.7, 0.381 |
| Energy after the wake edge | 3.247 pJ/bit |

The run is `make lane_sleep` on commit 2286db4. The bench stopped with an error before its figures were printed, because the window of its final check of `fire` ended at tstop and the last sample lay a rounding error before it. The figures above were measured on that run's waveforms with the same `rudi_measure` and `rudi_link` calls, and the window now ends at 0.999 of tstop. In the plot (`build/lane_sleep.png`) `iout` settles within about 10 ns of the enables, `arm` rises at 25 ns, `fire` follows the wake edge at 33.3 ns, `start` rises about 2.5 ns later, and the data clocks run from 38 ns. From SLEEP the lane gives the same bits, eye and sampling phases as from the biased start, within 0.003 UI at bits 40 and 127. The phase at bit 127 shows the early `ck_d1` and `ck_d2` of Failures met.

## Analog top

`spice/rudi_rx.sp` holds only instances and wire estimates. The CTLE outputs (`ctlep`, `ctlen`) feed the slicer bank and the wake detector. `fire` drives `start_delay`, whose output `start` releases the ring. clkbuf drives the slicer clocks and both retimers, and the data and edge retimers give `dat` and `edg`.

The DAC is enabled by `en_bias`, as in the WARMUP state, so `iout` has settled before the ring starts. `start_delay` and clkbuf are enabled by `en_clk`. `start_delay` belongs to the start path and takes its supply from `vdd_det`. The wire capacitors `Ccw_` assume 0.15 fF/µm, with the length of each net in its comment.

## Behavioural models

Each leaf block has a model in `benches/behavioural/` with the same subcircuit name and ports. They are built from B sources, resistors and capacitors, and every state node has a 1 GΩ path to `vss` for the operating point. Their digital thresholds are at vdd/2.

| Block | Model |
|---|---|
| rx_term | Two 50 Ω legs and 2 pF on the centre tap |
| bias | 50 µA from each output, settling with a 2 ns pole |
| ctle | DC gain 0.3, a 1.5 GHz high-pass branch added with a gain of 10.3 × code/15, a 4 GHz pole, 1 Vppd soft limit, 1.45 V common mode and 300 Ω outputs |
| wakedet | Comparator with a 50 ps pole setting a latch that arm clears. force sets it too. |
| start_delay | A 1 V/ns ramp compared with 0.25 V + 10 mV × code, so 250 ps plus 10 ps a step |
| dco_dac | 392 µA × 1.15^(band − 7) × (1 + 0.24 (code − 512)/1024) |
| dco_ring | A phase accumulator at 1.25 MHz/µA held at −0.1 period while start is low |
| clkbuf | Each clock from a phase against its complement, and a master-slave divider on p0 reset by en |
| slicer | The decision tracks the input while clk is low and is copied to q while clk is high, with a 2 mV trim step |
| retimer | Rising-edge flip-flops: slicers 0 and 1 on ck_ret0, 2 and 3 on ck_ret1, one more ck_ret0 and ck_ret1 stage, and the word launched on the falling edge of clk_div |

## Failures met

**Singular matrix in the behavioural slicer.** The state nodes of the behavioural flip-flops were fed only by B current sources that switch off in the hold phase, so the operating point had no DC path. Each state node now has 1 GΩ to vss, which holds a state for milliseconds.

**Slow deck from logic loads.** Standard-cell buffers on every output and on each tie level doubled the matrix load time of the behavioural lane, because their devices switch with the data. The outputs are now loaded with 2.5 fF each, and the static levels come from one `conb_1` tie cell.

**Slicer trim step read at half its value.** The two sides of the slicer ramp each moved by the full ramp, so the differential ramp was twice the intended one. Each side now moves by a quarter of the ramp, which spans ±20 mV differential.

**CTLE code search too slow with transistor slicers.** The first search ran a transient PRBS burst through four CTLE copies, each loaded with a transistor `slicer_bank`, and cost about 30 ms of CPU per iteration. It now runs one AC sweep of the same four loaded copies and builds the eye from the pulse response, which ranks the codes the same way and costs well under a minute.

**Lane deck slow on transistors.** With the slicers in transistors, a start-delay run of 25 ns cost 417 s of CPU, and about a third of the analysis time went to the sparse solver. The decks now use KLU and the default charge tolerance (the tighter `chgtol=1e-15` had added a quarter more time points), which halves the time of the same deck.

**Start-delay reference taken at the top of a flat eye.** The linear eye of the chosen code is about 0.9 UI wide and nearly flat on top, so its highest bin lay 86 ps before the centre of the transient eye, and the clocks would have been placed 0.17 UI early. The reference is now the middle of the open run of bins, as in the eye measurement, which puts it within 27 ps of the transient centre.

**Training asked for bands without a record.** The first runs measured the DCO records only around the band nearest 500 MHz, and the model's training stopped at the first band search step with "no dco record for band 4" (tt). The logic's search tries code 512 of band 8, then 4 or 12, and so on, so the bench now measures code 512 of every band that the search can try. At ss and ff training then stopped on band 7, because the model's ring runs at the reset codes (band 7, code 512) before the search. That point is measured too.

**Data clocks d1 and d2 early.** In the first trained run at tt the sampling phase was +0.04 UI at bit 40 and −0.37 UI at bit 127, while the ring ran within 1100 ppm of the table. The rising edges of `ck_d0` to `ck_d3` are not a quarter period apart. At 71 to 73 ns `ck_d1` and `ck_d2` rise about 165 ps (0.33 UI) early against `ck_d0` and `ck_d3` (spacing 331, 505, 661 and 503 ps), and the DCO-path deck of the same run shows the same spacing, so the cause lies in dco_ring or clkbuf and not in the lane deck. Bits 40 and 127 are sampled by different data clocks, which is why the phase differs by 0.41 UI between them. The same spacing is found at ss (`ck_d1` and `ck_d2` 238 ps early) and ff (155 ps early). At ff bits 40 and 127 happen to fall on `ck_d0` and `ck_d3`, so model_phase_error_ui passes there although the fault is present. The model assumes even phases, so the row fails wherever a judged bit falls on `ck_d1` or `ck_d2`, until the clock phases are even.

**Ring released in the operating point.** At ss `p0` pulsed twice between 2.8 and 4.5 ns, just after en_clk rose at 3 ns, and left `clk_div` high, while `fire` stayed low until the wake edge arrived. In the CI run of commit 9109b9e the same happened at tt in the start-path run at start-delay code 96, whose first `ck_d0` edges came at 2.4 and 3.7 ns. With iout on, the ring's stop latch (`hold`, `ylatch`) has a second operating point in which it is released, and the operating point of some decks landed there, so the ring ran a cycle or two until its stop window set the latch. The lane run is defined to start with the ring stopped at its held code, so the lane deck first gave the latch a `.nodeset` in the held state when the bias starts settled. The same start-path deck then gave its first `ck_d0` edge at 12.67 ns, after the wake edge. A `.nodeset` is only a starting guess, and at tt with start-delay code 81 (the start_model bench) and in one lane run at code 516 the operating point still landed released, so the lane deck now clamps `hold` and `ylatch` with `.ic` for the operating point. The deck that starts from SLEEP has no such hint, and it started cleanly at tt.

**Cost of the DCO records.** The DCO path simulates at about 1.5 CPU seconds per nanosecond. The records deck (40 cycles from a start, three bands at three codes, a supply step and a second transient 10 °C away) takes about 480 CPU seconds of the 27 CPU minutes of a lane run, the DC survey that picks the band about 70 s, and the trained-code deck about 220 s.

**Model sampling phase 0.1 UI early.** On commit 6ad046f, lane_long gave `model_phase_error_ui` 0.109 at tt and 0.126 at ss. The lane sampled at +0.053 and +0.082 UI at bits 40 and 127 at tt, the model at −0.023 and −0.027 UI. The kept waveforms of those runs separate three causes, each measured with `rudi_measure` on the lane's own files:

| Cause (tt, ss) | Lane | Model | Effect on the model's phase |
|---|---|---|---|
| First crossing at the slicer inputs after the wake edge leaves the transmitter | 2.580 ns, 2.606 ns | 2.520 ns, 2.527 ns, the linear wave | −0.12 UI, −0.16 UI |
| Eye centre over bits 40 to 127, after the wake edge | 2.755 ns, 2.788 ns | 2.730 ns, 2.758 ns, the AC pulses | +0.05 UI, +0.06 UI |
| Ring over cycles 13 to 36 against the DCO table at the trained code | about 350 ppm slow | the DCO path's first cycles | −0.03 UI at bit 127 against bit 40 |

The start latency itself agreed: from the lane's first crossing to its first ck_d0 edge the lane took 4628.4 ps at tt, and the records gave 4627.8 ps at the trained start-delay code (5243.2 and 5239.8 ps at ss). The first crossing comes late because the CTLE sits compressed at the steady-0 level when the first edge arrives, and the eye comes late because the transient CTLE lags its small-signal response at full swing. The characterisation now measures all three on the whole receiver (see Link model characterisation, Records), and the model uses them. Fed with the values from the lane runs themselves, the model reproduced the lane within 0.009 UI at tt and 0.007 UI at ss, which checks the model's use of the records before any new transistor run.

**Ring drift at DCO code 512.** The first characterisation with the new records (lane_long tt, commit d476660) measured the ring's first cycles at the DCO anchor, band 7 code 512. There the ring in the whole receiver ran 2002.9 ps over cycles 5 to 12 and drifted to 2000.9 ps over cycles 31 to 40, while the lane at code 516 settled at 2001.0 ps and then 2000.6 ps. A copy of the start-path deck at code 516 gave 2001.2, 2000.7 and 2000.5 ps, as the lane does, and the DCO path at code 512 settles within 10 cycles. The model's drift from bit 40 to 127 was therefore −0.006 UI against the lane's +0.029 UI. The cause at code 512 was not found. The start path now runs four codes above the anchor, and its reference frequency is taken between the band's table points by `rudi_measure ring-cycles`. Note that the same run failed its quiet start-up check, because `p0` rose once at 2.72 ns, before en_clk, although the deck then held the ring's stop latch with a `.nodeset` (now an `.ic`, see Ring released in the operating point).

**Short channel ring faster than its start path.** lane_short at tt (commit d476660) trained CTLE code 0, band 7 code 515 and start-delay code 71, and gave `model_phase_error_ui` 0.103 (lane −0.304 and −0.327 UI, model −0.274 and −0.224 UI). The first crossing (750.5 ps in the lane, 750.7 ps recorded), the eye centre (`ctle_delay` 0, and the lane's eye centre equals the model's) and the start latency (4510.7 ps in the lane, 4517.8 ps from the records at code 71) agree, so the early sampling of this lane is predicted by the model. What remains is the ring. In the lane it ran 1999.1 ps over cycles 5 to 12 and 1999.6 ps over cycles 21 to 30, while the start-path deck of the short channel ran 2000.8 and 2001.0 ps at code 516 (a copy of that run's deck), so the model drifts about 0.07 UI later than the lane from bit 40 to 127. On the long channel the same comparison agrees within 0.2 ps. The cause of the difference on the short channel, where the CTLE at code 0 swings fully, was not found, so model_phase_error_short still misses.

**Model phase off at tt with the ring's timing taken at other codes.** In the CI run of commit 4377ba7 lane_long gave `model_phase_error_ui` 0.177 at tt and lane_short 0.052. Both lanes ran band 8 code 578, and against the model the first ck_d0 edge came 30 ps late in the long lane and 21 ps late in the short one. The long lane then drifted a further 2.0 ps a ring cycle late and the short one 0.3 ps. Copies of that run's decks, each at tt on the schematic, gave three causes:

| Cause | Measured | Effect |
|---|---|---|
| Code 578 lay between trained points 556 and 588, and 588 was read 4 ns after a 64-code step, while the DAC still settled and the period swung by up to 1% | From its own operating point the DCO path runs code 578 at 499.77 MHz, 570 ppm below the 500.05 MHz of the straight line | model ring fast |
| The start path ran at band 9 code 516 (507 MHz) | At start-delay code 47 the start-path deck gives 4079.5 ps at band 9 code 516 and 4102.5 ps at band 8 code 578, and at 578 its first eight periods lie within 0.5 ps of the long lane's | first edge early |
| The ring's timing at reltol 1e-3 depends on the codes and on the channel with its CTLE code | The start-path deck at band 8 code 578 gives 4102.5, 4076.9 and 4073.2 ps of start latency and settled periods near 2001.3, 1999.0 and 1998.1 ps at reltol 1e-3, 1e-4 and 1e-5, and the DCO path at the same codes 2000.9 and 1999.3 ps at 1e-3 and 1e-4 | up to 1000 ppm between decks at other codes |

The characterisation now measures every trained point on the DCO path from its own operating point, until the trained code is a measured point, and it runs the start path at the DCO codes and the start-delay code of that training, and once more if the next training moves them. At ss on commit 92f50b4 the start path ran at start-delay code 57, the final training moved to 61, and the lane's ring then ran 0.8 ps a cycle faster than that start-path run at the same DCO codes, so the second start path was added. The ring's first cycles, the start latency and the eye delay then come from a deck with the lane's codes, channel and tolerance. Note that the absolute ring timing of every deck at reltol 1e-3 is about 1600 ppm slow and 29 ps late against reltol 1e-5, which costs 6 times the CPU. The lane and its model share that error, so the rows that compare them are unaffected, but a figure of absolute DCO frequency carries it.
