# Lane bench

The lane bench carries a PRBS7 burst from the bench transmitter through a channel and the whole receiver, and compares the bits on `dat` with those sent. The codes of the deck are those that the logic sets on silicon: the bench characterises its own corner, trains the Verilated logic on the model, and runs the transistor deck once with the trained codes. The model then predicts the lane's eye and sampling phase, and lane_long prints the model's jitter tolerance and burst energy from the same characterisation.

The bench is `benches/lane.sh`, which checks its environment and runs `benches/lane_bench.py`. The characterisation is `benches/characterise.py` (see Link model characterisation), and every deck is written and run by `benches/lane_decks.py`. Every figure is measured by `rudi_measure`, `rudi_link` or `rudi_lane`.

## Running it

| Bench | Command that signoff runs | Figures |
|---|---|---|
| lane_long | `bash benches/lane.sh long` | codes, bits, eye, energy, sampling phase, the model comparison, jitter tolerance and burst energy |
| lane_short | `bash benches/lane.sh short` | the same on the short channel, without jitter tolerance and burst energy |
| link_model | `bash benches/lane.sh link_model` | the characterisation with the recorded mismatch and the drift slopes, the codes, jitter tolerance and burst energy, for design work and `make params` |
| lane_sleep | `bash benches/lane.sh sleep`, from `make lane_sleep` | lane_long at tt started from SLEEP, outside CI |

```
make
make lane                                      # lane_long at tt, with progress lines
signoff sim signoff/rudi.toml lane_short --corner tt
```

signoff clears a bench's run folder when it starts, so two corners of one bench run at once need their own folders (`--out build/runs/lane_long_ff`). The bench needs `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR` and `SIGNOFF_CORNER` (and reads `SIGNOFF_VDD` and `SIGNOFF_TEMP`). For development only, `RUDI_BEHAVIOURAL` names leaf blocks (or `all`) that the lane deck takes from `benches/behavioural/`, and `RUDI_MEASURE` another `rudi_measure`. Progress and the CPU time of every ngspice run go to stderr, and the figures go to stdout as `name = number`, with `cpu_s` last. The bench exits with 1 when a simulation, a measurement or a check fails.

## Steps

1. **Characterisation and training** at the bench's corner, in one pass with no training rounds on transistors (see Link model characterisation). The lane benches train with `rudi_lane`, whose model slicers have the systematic offset of the trim run and no mismatch, as the transistor lane has none.
2. **Lane deck.** The whole receiver runs once with the trained codes, starting with the CTLE biased and `en_clk` and `arm` low.
3. **Checks and comparison.** The bench fails if `fire`, `p0` or `clk_div` moves before the wake edge arrives, if arm rises less than 5 ns before it, or if `fire` is low at the end. The received bits are aligned with those sent and bits 40 to 127 compared, and the model's eye and sampling phase at the same codes are compared with the lane's.
4. **Model estimates** (lane_long). `rudi_link jtol` on `params_mismatch.txt` from the frequency-only codes, and `rudi_link burst` with the lane's own supply power after the wake edge.

## Lane deck

The deck contains the transmitter of `benches/tx.py` (seed 1, 167 bits), the channel of `benches/channel.sp` and `rudi_rx`. Each of the seven supplies has its own `{vdd}` source. Static logic levels come from a `conb_1` tie cell, and the enables, `en_clk` and `arm` from `buf_2` cells whose inputs step with a 50 ps edge. Every output is loaded with 2.5 fF. The deck integrates trapezoidally with a largest step of 10 ps.

| Time | Event |
|---|---|
| 0 | en_bias and en_ctle high, settled in the operating point. en_clk, arm, force and cal low, the ring's stop latch clamped set. |
| 3 ns | en_clk rises |
| 5 ns | arm rises |
| 12 ns | wake edge at the transmitter (it reaches the receiver about 2.3 ns later on the long channel) |
| end | 27 UI after sent bit 127 reaches the peak of its pulse at the slicer inputs |

| Figure | Meaning |
|---|---|
| `bits_matched` | Sent bits 40 to 127 that match on `dat` |
| `first_good_ui` | First sent bit from which every bit up to 127 matches |
| `eye_height_mv`, `eye_width_ui` | Eye at the slicer inputs over bits 40 to 127 |
| `energy_pj_per_bit` | Supply energy of the analog blocks per bit after the wake edge |
| `sampling_phase_bit40_ui`, `sampling_phase_bit127_ui` | Data clock edge less the eye centre, positive when late |
| `model_eye_height_error_pct`, `model_eye_width_error_pct` | Magnitude of model less lane, in percent of the lane's figure |
| `model_phase_error_ui` | Largest magnitude of model less lane sampling phase, at bits 40 and 127 |
| `jtol_1mhz_uipp`, `jtol_burst_1mhz_uipp` | Jitter tolerance at 1 MHz and ±200 ppm, settled and in a 1 µs burst (model estimates at 10⁻¹² with 0.02 UI rms random jitter) |
| `burst_energy_ratio` | Energy per bit at 1% utilisation in 1 µs bursts over the active figure, with the awake time that the logic's `en_bias` gives (model on the lane's power) |

The model's sampling phase is a prediction. Its start latency is interpolated between start-delay codes 0, 64 and 127, which the training does not choose, and its ring follows the DCO points, each measured from its own start on the DCO path, with the first 40 cycles of the start path. None of those decks holds the lane's start-delay code.

## Start from SLEEP

`make lane_sleep` runs lane_long at tt from the state that a burst really starts in: every enable low in the operating point, the slicer latches resolved, the trained codes held. The enables and `en_clk` rise at 1 ns, as the logic raises them on entering WARMUP, `arm` rises after the default warm-up of 24 ns, and the wake edge leaves the transmitter at 31 ns. The target plots the waveforms to `build/lane_sleep.png`.

## Behavioural models

Each leaf block has a model in `benches/behavioural/` with the same subcircuit name and ports, built from B sources, resistors and capacitors, with a 1 GΩ path to `vss` on every state node. They serve development only, and no row reads them.

## Failures met

- **Singular matrix in the behavioural slicer.** Its state nodes had no DC path. Each now has 1 GΩ to vss.
- **Slow deck from logic loads.** Buffers on every output doubled the matrix load time. The outputs now carry 2.5 fF each and the levels come from one tie cell.
- **Start-delay reference at the top of a flat eye.** The highest bin of a flat linear eye lay 86 ps before the transient centre. The reference is now the middle of the open run of bins.
- **Training asked for bands without a record.** The band search tries code 512 of bands 8, 4 or 12 and so on, and the ring runs at the reset codes first. The DCO records now hold every band that the search can try and band 7.
- **Ring released in the operating point.** The stop latch has a second, released operating point, and some decks ran the ring a cycle at en_clk. The lane and start-path decks clamp it set for the operating point.
- **Records shared through a store.** A content-keyed store let lane_long, lane_short and link_model share a corner's characterisation, against the rule that benches share no results. Without it the characterisation with its training rounds on transistors cost about 3000 CPU s a bench. It was removed, and the characterisation now runs once a bench, in one pass.
- **Ring timing set by the integration.** Gear at a 20 ps largest step ran the ring 1700 ppm slow and 9 ps late against a converged run, and the codes trained on such records left the lane 0.19 UI off at bit 127 once the ring was timed correctly. Every deck that times the ring now integrates trapezoidally at 10 ps (see Ring timing in transistor decks).

## Results

The CI run of commit 13b039a (`.ci/run` on a clean clone) gave the figures below, each from the transistor schematic except the model's. Each lane compares 88 bits of one burst, so no error rate is claimed.

| Figure | lane_long tt | lane_long ss | lane_long ff | lane_short tt |
|---|---|---|---|---|
| Codes (CTLE, band, code, start delay), trims all 0 | 11, 8, 574, 49 | 9, 12, 536, 61 | 12, 3, 519, 57 | 4, 8, 574, 53 |
| bits_matched, first_good_ui | 88, 7 | 88, 9 | 88, 6 | 88, 6 |
| Eye at the slicer inputs | 514.9 mV, 0.92 UI | 706.7 mV, 0.90 UI | 376.6 mV, 0.90 UI | 1110.0 mV, 0.96 UI |
| Model eye error, height and width | 1.9%, 0.0% | 4.4%, 0.0% | 0.3%, 2.2% | 7.8%, 0.0% |
| Sampling phase at bits 40 and 127, lane | −0.007, −0.007 UI | −0.029, −0.046 UI | −0.010, −0.010 UI | −0.019, −0.023 UI |
| Sampling phase at bits 40 and 127, model | −0.003, −0.001 UI | −0.026, −0.043 UI | −0.008, −0.004 UI | −0.009, −0.007 UI |
| model_phase_error_ui | 0.006 | 0.003 | 0.005 | 0.016 |
| energy_pj_per_bit | 3.209 | 2.928 | 3.923 | 3.225 |
| jtol_1mhz_uipp, jtol_burst_1mhz_uipp (model) | 0.825, 0.525 | 0.775, 0.500 | 0.875, 0.550 | |
| burst_energy_ratio (model) | 1.96 | 1.97 | 1.96 | |
| cpu_s | 2495 | 2480 | 2589 | 2368 |

The eyes at tt, ss and ff are in `doc/plots/eye_long_CORNER.png`, made by `doc/plots/plot_eye.py` from the run folders of that CI run.
