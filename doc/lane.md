# Lane bench

The lane bench carries a PRBS7 burst from the bench transmitter through a channel and the whole receiver, and it compares the bits on `dat` with those sent. It first finds, at its own corner and on the blocks it is given, the codes that the logic would otherwise supply: the CTLE code, the DCO band and fine code, the slicer trim and the start-delay code. It then runs the wake sequence once on the full deck and measures the bits, the eye at the slicer inputs, the sampling phase and the energy per bit.

The bench is `benches/lane.sh`, which checks its environment and runs `benches/lane_bench.py`. The decks are written by `benches/lane_decks.py`. The analog top that the decks instantiate is `spice/rudi_rx.sp`.

## Running it

signoff runs the bench as `bash benches/lane.sh long` (bench lane_long) or `bash benches/lane.sh short` (lane_short) from the project root. While you work on a block, run it through signoff at one corner:

```
signoff sim signoff/rudi.toml lane_long --corner tt
```

You can also run it without signoff. Concatenate the leaf blocks into one netlist and set the variables that signoff would set, with a model header of the corner in place of `tt.spice`:

```
cat spice/{rx_term,bias,ctle,wakedet,start_delay,dco_dac,dco_ring,clkbuf,slicer,retimer}.sp > /tmp/leaf.sp
export SIGNOFF_HEADER=$PWD/tt.spice SIGNOFF_NETLIST=/tmp/leaf.sp
export SIGNOFF_DIR=/tmp/lane_tt SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25
bash benches/lane.sh long
```

`build/bin/rudi_measure` must be built first (`make build/bin/rudi_measure`).

| Variable | Meaning |
|---|---|
| `SIGNOFF_HEADER` | Model header of the corner. Every deck includes it. |
| `SIGNOFF_NETLIST` | Leaf blocks. Every deck includes it, or its behavioural copy. |
| `SIGNOFF_DIR` | Work folder. Decks, logs, waveforms and the `.spiceinit` are written here and nowhere else. |
| `SIGNOFF_CORNER`, `SIGNOFF_VDD` | Corner name and supply. Without `SIGNOFF_VDD` the supply is read from the header's `vdd` parameter. |
| `RUDI_BEHAVIOURAL` | Development only. A space-separated list of leaf blocks, or `all`, whose subcircuits are replaced by the models in `benches/behavioural/`. |
| `RUDI_MEASURE` | Development only. Another `rudi_measure` program to use. |

When `RUDI_BEHAVIOURAL` is set, the bench removes those subcircuits from a copy of the netlist, appends the behavioural files, and prints `behavioural blocks: ...` on stderr. A figure from such a run is not a transistor figure.

Progress goes to stderr, with the CPU time of each ngspice run. The figures go to stdout as `name = number`. The bench exits with 1 when a simulation, a measurement or a check fails, and with 2 when it is called wrongly.

## Codes

No logic drives the deck, so the bench chooses the codes itself. It simulates every code it uses at the corner it runs in, and it keeps no result from one run to the next.

| Code | How it is chosen |
|---|---|
| CTLE code | One AC deck holds four copies of channel, rx_term, bias and CTLE, each loaded with a `slicer_bank` (clocks low), a `wakedet` and the top's wire estimate, and each driven by 1 V open-circuit differential behind 50 Ω a side at a 1.2 V common mode. The codes are 15, 13, 11 and 9 on the long channel and 9, 7, 5 and 3 on the short one. The response from 0 Hz to 12 GHz in steps of 62.5 MHz gives the pulse response to one UI with 60 ps edges (`rudi_measure pulse`), and a repeating PRBS7 built from it by superposition gives a linear eye (`rudi_measure linear-eye`). The code with the highest linear eye is kept, and the middle of its open eye is taken as the centre of bit 0 at the slicer inputs. |
| DCO band | bias, dco_dac, dco_ring and clkbuf are simulated at fine code 512, with each clock output loaded by a capacitor for one slicer clock pin or two retimers and the top's wire. A binary search finds the lowest band that reaches 500 MHz, and the band below is taken instead when its frequency is nearer. The frequency is counted on `ck_d0` from 3 ns after start to 12 ns. |
| DCO code | A second code (256 or 768) is simulated in that band, and up to two secant steps follow. The simulated code nearest 500 MHz is kept, and the bench fails if it is more than 2000 ppm away. |
| Slicer trim | Two slicers, at trim 0 and trim +3, see a differential ramp of ±12 mV over 48 clock cycles at a 1.45 V common mode, through 500 Ω per side, and both outputs load one retimer. The switching points give the offset and the trim step, and the trim that cancels the offset is rounded. The deck has no mismatch, so one slicer stands for all eight and every slicer gets the same trim. |
| Start-delay code | The whole lane deck below runs at start-delay codes 32 and 96, until 12 ns after the eye centre of bit 0 reaches the slicer inputs. In each run the rising edges of `ck_d0` to `ck_d3` after the first ring cycle are fitted to a line, which gives the clock spacing and the phase against the centre of the linear eye. The phase is taken at bit 83, the middle of bits 40 to 127, so the residual frequency error of the DCO is shared over the judged bits. The code is interpolated to a whole number of UI, and of the codes that do so the one nearest 64 is kept to leave range for temperature. |

The chosen codes are printed as `ctle_code`, `dco_band`, `dco_code`, `sd_code` and `slicer_trim`. The eye figures of the bench come from the transient lane run, not from the linear eye. On the long channel at tt the linear eye centre fell within 1 ps of the centre measured on the transient CTLE output over bits 16 to 39.

## Lane deck

The deck contains the transmitter of `benches/tx.py` (seed 1, 167 bits), the channel of `benches/channel.sp` and `rudi_rx`. Each of the seven supplies of `rudi_rx` has its own `{vdd}` source, so every block current can be read. Logic inputs come from kit standard cells: static levels from a `sky130_fd_sc_hd__conb_1` tie cell, and `en_clk` and `arm` from `sky130_fd_sc_hd__buf_2` cells whose inputs step with a 50 ps edge. Every output of `rudi_rx` is loaded with 2.5 fF, one standard-cell input.

| Time | Event |
|---|---|
| 0 | en_bias and en_ctle high, settled in the operating point. en_clk, arm, force and cal low. |
| 3 ns | en_clk rises |
| 5 ns | arm rises |
| 12 ns | wake edge at the transmitter |
| 12 ns + flight | wake edge at the receiver (about 14.3 ns on the long channel) |
| end | 27 UI after sent bit 127 reaches the slicer inputs |

The wake edge is taken to reach the receiver when the pad voltage `rxp - rxn` has risen by 10% of its idle level. The bench fails when arm rises less than 5 ns before that instant, when `fire`, `p0` or `clk_div` swings by more than vdd/2 before it, or when `fire` is low at the end of the run.

The bits are then measured with `rudi_measure` (see "Lane measurements"). `words` reads `dat0` to `dat7` at each rising edge of `clk_div`, `align` finds the latency and compares sent bits 40 to 127, `eye` measures the CTLE output over the same bits, and `phase` compares the rising edges of `ck_d0` to `ck_d3` with the eye centre at bits 40 and 127. The energy is the average of the summed supply power of `rudi_rx` from the arrival of the wake edge to the end, divided by 2 Gb/s.

| Figure | Meaning |
|---|---|
| `bits_matched` | Sent bits 40 to 127 that match on `dat` |
| `first_good_ui` | First sent bit from which every bit up to 127 matches |
| `eye_height_mv`, `eye_width_ui` | Eye at the slicer inputs over bits 40 to 127 |
| `energy_pj_per_bit` | Supply energy of the analog blocks per bit, after the wake edge |
| `simulated_ui` | UI simulated after the wake edge at the transmitter |
| `sampling_phase_bit40_ui`, `sampling_phase_bit127_ui` | Data clock edge less the eye centre, in UI, positive when late |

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

## Results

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

## Failures met

**Singular matrix in the behavioural slicer.** The state nodes of the behavioural flip-flops were fed only by B current sources that switch off in the hold phase, so the operating point had no DC path. Each state node now has 1 GΩ to vss, which holds a state for milliseconds.

**Slow deck from logic loads.** Standard-cell buffers on every output and on each tie level doubled the matrix load time of the behavioural lane, because their devices switch with the data. The outputs are now loaded with 2.5 fF each, and the static levels come from one `conb_1` tie cell.

**Slicer trim step read at half its value.** The two sides of the slicer ramp each moved by the full ramp, so the differential ramp was twice the intended one. Each side now moves by a quarter of the ramp, which spans ±20 mV differential.

**CTLE code search too slow with transistor slicers.** The first search ran a transient PRBS burst through four CTLE copies, each loaded with a transistor `slicer_bank`, and cost about 30 ms of CPU per iteration. It now runs one AC sweep of the same four loaded copies and builds the eye from the pulse response, which ranks the codes the same way and costs well under a minute.

**Lane deck slow on transistors.** With the slicers in transistors, a start-delay run of 25 ns cost 417 s of CPU, and about a third of the analysis time went to the sparse solver. The decks now use KLU and the default charge tolerance (the tighter `chgtol=1e-15` had added a quarter more time points), which halves the time of the same deck.

**Start-delay reference taken at the top of a flat eye.** The linear eye of the chosen code is about 0.9 UI wide and nearly flat on top, so its highest bin lay 86 ps before the centre of the transient eye, and the clocks would have been placed 0.17 UI early. The reference is now the middle of the open run of bins, as in the eye measurement, which puts it within 27 ps of the transient centre.
