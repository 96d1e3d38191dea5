# RUDI receiver slice datasheet

RUDI is one lane of a 2 Gb/s NRZ receiver for the SerDes ports of a network-switch chip, on SKY130 at 1.8 V ±5% from 0 to 105 °C. It takes the differential line at the pads and delivers 16-bit words on a recovered 125 MHz word clock. Between bursts it sleeps with its signal path and clocks off. A wake request powers the CTLE and the wake detector, and the first upward transition of the burst's preamble releases a held ring oscillator through a calibrated start-delay line. The first sampling edges land near the eye centre before any loop acts, so data is correct from the 40th UI after the wake edge at every corner, and in the lane runs of every corner from UI 5 to 9.

```
            vdd_ctle                 vdd_slc           vdd_ret
 rxp ──┬── rx_term ── ctle ──┬── data slicers d0..d3 ──┐
 rxn ──┘   (100 Ω)  (2 stages,│── edge slicers e0..e3 ──┴── retimer 4:8 ── dat[7:0], edg[7:0] ──┐
                     code 0-15)                                                               │
                              └── wakedet ── fire ── start_delay ── start ─┐                  │
                                 (vdd_det)          (sd_code 0-127)        │                  │
 bias ── ib_ctle, ib_det, ib_dac                                           ▼                  │
                             dco_dac ── iout ── dco_ring (4 stages, 500 MHz) ── clkbuf ───────┤ clk_div 250 MHz
                           (band 0-15, code 0-1023)  (vdd_dco)               (vdd_clk)        │
                                                                                              ▼
 ref_clk 125 MHz, register bus ──────────── rudi_logic (sequencer, FREQ, OFFSET, START, CDR, 8:16, PRBS7)
                                                   └── word[15:0], word_valid, word_clk 125 MHz
```

The analog top is `rudi_rx` (spice/rudi_rx.sp) and the logic top is `rudi_logic` (rtl/rudi_logic.sv). The ring runs at quarter rate and gives eight phases 250 ps apart, four for the data slicers and four for the edge slicers between them. The retimer brings the eight decisions onto clk_div, and the logic deserialises them to 16 bits and closes a bang-bang CDR onto the DCO fine code.

## Modes

| Mode | What is on | Leaves on |
|---|---|---|
| SLEEP | bias core, the DAC's input side, registers | wake, or a refresh |
| WARMUP | bias, CTLE, wakedet, DAC output | WARMUP_CYCLES (default 3, 24 ns) |
| ARMED | as WARMUP, wakedet armed, ring held | fire, a sleep request or ARM_TIMEOUT |
| RUN | everything, ring running, CDR and start_cal tracking | a sleep request |
| Stop | freeze handshake, then arm low, en_clk and the bias off in turn | the end of the sequence |
| FREQ, OFFSET | calibration with the ring forced on, at the first wake after reset or train | done |
| Refresh | frequency tracking in a long sleep, every REFRESH_PERIOD × 1024 reference cycles | done, or a wake |

At tt the receiver draws 0.053 mW in SLEEP (sleep bench) and 7.04 mW in RUN (lane_long), both schematic figures with extracted slicers.

After reset the lane holds SLEEP for 16384 reference cycles (131 µs), so the bias core has started even on a 100 µs supply ramp. The first wake after reset runs FREQ and OFFSET, and the next bursts run the start-delay search (START). Set CTRL train to run all three again. The codes found are held in registers through SLEEP, so a burst needs no acquisition as long as the die moves by no more than 3 °C between bursts (the logic bench's cases temperature_step_ss and temperature_step_ff). For longer sleeps you must set CTRL refresh_en, which is off at reset, so that the refresh keeps the DCO on its target while start_cal follows the start delay (the case long_sleep_drift, 0 to 105 °C with the refresh on). With the refresh off, a die that warms by tens of degrees across a sleep leaves the ring off frequency at the held code, and bits after UI 40 can be wrong until the CDR has pulled the ring in. No logic bench case runs that drift with the refresh off.

## Ports

### Analog top (rudi_rx)

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | in | Line input, 100 Ω differential termination. The centre tap holds only a capacitor, so the line must be DC-coupled from a transmitter that sets the common mode at 1.2 V. |
| vdd_bias, vdd_ctle, vdd_det, vdd_dco, vdd_clk, vdd_slc, vdd_ret, vss | supply | 1.71 to 1.89 V, one rail per block group so that each can be measured |
| en_bias, en_ctle, en_clk | in | Block enables from the sequencer |
| arm, force, cal | in | Wake detector arm and force, CTLE offset calibration (inputs shorted) |
| ctle_code[3:0] | in | CTLE degeneration, 0 (flat) to 15 (most peaking) |
| dco_band[3:0], dco_code[9:0] | in | DCO band and fine code |
| sd_code[6:0] | in | Start-delay code, about 10.5 ps a step at tt |
| trim_d0..d3, trim_e0..e3 [5:0] | in | Slicer trims, bit 5 the sign, bits 4 to 0 the magnitude |
| dat[7:0], edg[7:0] | out | Retimed data and edge decisions, on clk_div |
| clk_div | out | Ring phase 0 divided by two, 250 MHz |
| fire | out | Wake detection, to the sequencer's synchroniser |

### Logic top (rudi_logic)

| Port | Direction | Clock | Description |
|---|---|---|---|
| ref_clk | in | | 125 MHz reference, always running |
| rst_n | in | async | Active-low reset |
| addr[4:0], wdata[15:0], we | in | ref_clk | Register write port |
| rdata[15:0] | out | ref_clk | Register read data at addr |
| clk_div, dat[7:0], edg[7:0], fire | in | clk_div, async | From the analog top |
| en_bias, en_ctle, en_clk, arm, force, cal, codes, trims | out | ref_clk | To the analog top |
| word_clk | out | | 125 MHz word clock, clk_div divided by two |
| word[15:0], word_valid | out | word_clk | Received word, valid from the first word of a burst after the burst reset |

## Registers

The registers are 16 bits wide and sit in the reference domain. The bit fields are given in the logic note (RUDI logic, Registers).

| Addr | Name | Reset | Use |
|---|---|---|---|
| 0 | CTRL | 0x0010 | wake, train, PRBS clear, refresh enable, CDR enable |
| 1 | STATUS | 0 | state, calibration flags, time-outs, PRBS lock |
| 2 | CTLE_CODE | 8 | CTLE code |
| 3, 4 | DCO_BAND, DCO_CODE | 7, 512 | DCO codes, DCO_CODE written back by the CDR at every stop |
| 5 | CDR_GAIN | 0x6e | proportional and integral shifts |
| 6 | SD_CODE | 64 | start-delay code, written back by start_cal at every stop |
| 7 to 14 | TRIM | 0 | slicer trims d0 to d3 and e0 to e3 |
| 15, 16 | WARMUP_CYCLES, ARM_TIMEOUT | 3, 2048 | wake timing in reference cycles |
| 17 | OFFSET_FLAGS | 0 | slicers whose trim ran out of range |
| 18, 19 | PRBS_ERRORS, WORD_COUNT | 0 | burst results |
| 20, 21 | REFRESH_PERIOD, FREQ_TARGET | 128, 16384 | refresh interval and frequency target |
| 22, 23 | START_CAL, OFFSET_CAL | 0x044, 16 | calibration window settings |
| 24 to 26 | FREQ_ERROR, CAL_PENDING, CDR_FRACTION | 0, 7, 0 | last count error, pending calibrations, held CDR fraction |

## Wake and sleep timing

| Event | Time | Source |
|---|---|---|
| Wake request (CTRL wake written) to en_bias, en_ctle, en_clk | next ref_clk edge | logic |
| en_bias to arm (default warm-up) | 24 ns | WARMUP_CYCLES = 3 |
| DAC current within 75 ppm after en_bias | 16.1, 20.5 and 14.2 ns at tt, ss, ff | sleep bench |
| Ring frequency over the first 20 cycles from SLEEP, against a settled start | 0.0, 0.2 and 0.1 ppm at tt, ss, ff | sleep bench |
| Start latency from SLEEP, against a settled start | 0.01, 0.03 and 0.01 ps at tt, ss, ff | sleep bench |
| Upward zero crossing at the wake detector inputs to the first rising edge of ck_d0, sd_code 64 | 4.24, 5.15 and 3.61 ns at tt, ss, ff | dco bench |
| Wake edge to correct data | UI 40 at the latest, UI 5 to 9 in the lane runs | lane_long |
| Sleep request to en_bias low | freeze handshake, then arm, en_clk two reference cycles later, and the bias one after | logic |

Arm must rise before the wake edge reaches the receiver. When no edge comes within ARM_TIMEOUT reference cycles, the lane returns to SLEEP with its codes unchanged and sets STATUS arm_timeout.

## Performance

The table gives every row of the specification and of the project at each corner it is judged at. The corners are tt (1.80 V, 25 °C), ss (1.71 V, 105 °C, high R and C) and ff (1.89 V, 0 °C, low R and C). The source column says whether a figure comes from the model, the schematic or the extracted slicer layout (the other blocks are schematics with junction areas and estimated wire loads). Unless the run column says otherwise, every figure comes from the CI run of commit c14ed88 (`.ci/run` on a clean clone, which runs `signoff run` on both configurations). A lane figure is from one burst of 127 UI, of which 88 bits are compared, so it proves no error rate.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 bits 40 to 127 matched, long channel, tt | at least 88 bits | 88 |  |  | schematic, extracted slicers |
| PRBS7 bits 40 to 127 matched, long channel | at least 88 bits | 88 | 88 | 88 | schematic, extracted slicers |
| PRBS7 bits 40 to 127 matched, short channel | at least 88 bits | 88 |  |  | schematic, extracted slicers |
| Eye height at the slicer inputs, long channel | at least 60 mV |  | 751 |  | schematic, extracted slicers |
| Eye width at the slicer inputs, long channel | at least 0.4 UI |  | 0.88 |  | schematic, extracted slicers |
| Slicer offset after trim, worst of 12 samples | at most 10 mV | 2.033 | 1.404 | 2.572 | schematic, extracted slicers |
| Slicer offset before trim, worst of 12 samples (stretch) | reported, mV | 19.13 | 19.09 | 19.63 | schematic, extracted slicers |
| CTLE peaking at 1 GHz, code 15 | at least 14 dB |  | 22.58 |  | schematic, extracted slicers |
| CTLE peaking at 1 GHz, code 0 | at most 3 dB |  | 0.7709 |  | schematic, extracted slicers |
| Active energy of the analog blocks | at most 25 pJ/bit | 3.521 |  |  | schematic, extracted slicers |
| Sleep power with the codes held | at most 0.5 mW | 0.053 |  |  | schematic, extracted slicers |
| Jitter tolerance at 1 MHz, ±200 ppm, settled | at least 0.3 UIpp | 0.787 | 0.688 | 0.863 | model |
| Model eye height against the lane | at most 20 % | 0.15 | 2.94 | 2.19 | model against schematic, extracted slicers |
| Model eye width against the lane | at most 20 % | 1.09 | 1.14 | 2.22 | model against schematic, extracted slicers |
| Long channel loss at 1 GHz | at least 14 dB | 14.42 |  |  | bench model |
| Short channel loss at 1 GHz | at least 4 dB | 4.234 |  |  | bench model |
| Logic bench failures | at most 0 checks | 0 |  |  | logic, Verilated and Icarus |
| Logic bench cases | at least 10 cases | 37 |  |  | logic, Verilated and Icarus |
| Outputs unknown after reset | at most 0 bits | 0 |  |  | logic, Verilated and Icarus |
| Routed logic, DRC and antenna markers | at most 0 markers | open, see signoff/pending |  |  |  |
| Routed logic, setup slack, slow | at least 0 ns | open, see signoff/pending |  |  |  |
| Routed logic, hold slack, slow | at least 0 ns | open, see signoff/pending |  |  |  |
| Routed logic, setup slack, fast | at least 0 ns | open, see signoff/pending |  |  |  |
| Routed logic, hold slack, fast | at least 0 ns | open, see signoff/pending |  |  |  |
| First UI from which every bit matches (stretch) | at most 24 UI | 7 | 9 | 5 | schematic, extracted slicers |
| Energy per bit at 1% utilisation over active (stretch) | at most 3 x | 1.96 | 1.969 | 1.974 | model |
| Model sampling phase against the lane, long channel | at most 0.04 UI | 0.005 | 0.014 | 0.022 | model against schematic, extracted slicers |
| Model sampling phase against the lane, short channel | at most 0.04 UI | 0.015 |  |  | model against schematic, extracted slicers |
| Start latency of the committed parameter file against the transistors | within ±10 ps | 0.16 | 5.27 | 3.71 | model against schematic, extracted slicers |
| Jitter tolerance at 1 MHz from bit 40 of a burst | at least 0.3 UIpp | 0.525 | 0.5 | 0.525 | model |
| Ring frequency from SLEEP against settled | at most 75 ppm | 0 | 0.2 | 0.1 | schematic |
| Start latency from SLEEP against settled | at most 5 ps | 0.01 | 0.03 | 0.01 | schematic |
| Warm-up from SLEEP | at most 24 ns | 16.15 | 20.54 | 14.17 | schematic |
| Bias core settled after a supply ramp | at most 1 us | 0.2984 | 0.4158 | 0.2429 | schematic |
| DCO supply sensitivity | at most 50 ppm/mV | 12.53 | 21.16 | 16.21 | schematic |
| Start path temperature slope | at most 2 ps/C | 0.614 | 1.978 | 0.246 | schematic |
| Band 0 at code 0 oscillates (1 is yes) | 1 (oscillates) | 1 | 1 | 1 | schematic |
| Shortest clock pulse over 16 stops over the half period | at least 0.9 | 0.971 | 0.942 | 0.973 | schematic |
| Fine position of 500 MHz in its band | 0.25 to 0.75 | 0.5741 | 0.4761 | 0.4726 | schematic |
| Slicer clocks off their places | at most 10 ps | 2.6 | 8.3 | 8.3 | schematic |
| Slicer clock to q, 1 mV input | at most 500 ps | 371 | 493 | 276.9 | extracted slicer |

Open items, with their reasons and best figures, are listed in signoff/pending, which CI prints.

## Plots

The long channel's loss, with pads and ESD (channels bench model):

![Channel loss](plots/channel_loss.png)

The eyes at the slicer inputs on the long channel at tt, ss and ff (lane_long in the CI run of commit c14ed88, on extracted slicers):

![Eye at tt](plots/eye_long_tt.png)
![Eye at ss](plots/eye_long_ss.png)
![Eye at ff](plots/eye_long_ff.png)

Sinusoidal jitter tolerance at tt from the model (an estimate at a BER of 1e-12 with 0.02 UI rms random jitter):

![Jitter tolerance](plots/jtol_tt.png)

The training of the Verilated logic on the model at tt:

![Training trace](plots/training_tt.png)

The slicer layout (`make layout-plot`):

![Slicer layout](plots/slicer_layout.png)

The logic has not yet been through the OpenROAD flow, so there is no plot of the routed logic, and the flow rows are open in signoff/pending.
