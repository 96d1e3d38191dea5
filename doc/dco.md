# DCO, start gate and clock buffers

The clock of the lane comes from three blocks. dco_dac turns the 50 µA reference from the bias block into the ring current set by band and code. dco_ring is a current-fed ring of four pseudo-differential stages that runs at 500 MHz and gives eight phases 250 ps apart, restored to full swing inside the block. clkbuf buffers the phases to the slicer and retimer clock pins and divides p0 by two for clk_div.

Every figure in this note comes from the schematic (spice/dco_dac.sp, spice/dco_ring.sp and spice/clkbuf.sp), simulated with junction areas and estimated wire loads. The testbench drives band, code and en through sky130_fd_sc_hd__buf_2 cells, feeds start through the same cell, and takes ib through a 2.6 µm res_xhigh_po from vdd (49 µA at tt). Each ck_d and ck_e output is loaded with 20 fF for the slicer clock pin (spice/slicer.sp) plus 18 fF of wire. ck_ret0, ck_ret1 and clk_div carry the clock pins of two retimers from spice/retimer.sp (10 fF, 5 fF and 9 fF) plus 30 fF of wire. The frequency and stop runs were made with an earlier clkbuf (wider second gates, retimer paths sized for 100 fF), which loads the level shifters slightly more but leaves the ring nodes unchanged. The runs are named in the tables.

## Ring

Each stage is a pair of inverters with a cross-coupled keeper pair between the two outputs. The PMOS sources sit on iout, which the DAC feeds as a current, so iout settles at the voltage where the ring draws exactly the DAC current (1.11 V at 500 MHz, tt). The pull-downs are nfet_01v8_lvt because the gate drive is only about 1.1 V. Stage 3 is crossed back to stage 0, which gives the inversion the loop needs.

| Device (every stage, both halves) | W/L (µm) | Reason |
|---|---|---|
| Input PMOS | 2 / 0.15 | sets the delay at the ring current |
| Gating PMOS in series | 4 / 0.15 | keeps the stack fast |
| Input NMOS (lvt) | 1 / 0.15 | drive at a 1.1 V supply |
| Gating NMOS in series (lvt) | 2 / 0.15 | keeps the stack fast |
| Keeper PMOS / NMOS (lvt) | 1 / 0.15, 0.84 / 0.15 | about half the stage strength |
| Force NMOS (lvt) and PMOS | 1.68 / 0.15, 2 / 0.15 | hold stage 0, load dummies elsewhere |

Stages 1 to 3 carry the same gating and force devices as stage 0, tied on or off, so every ring node sees the same load. The phases map onto the ring nodes as follows: p0 = a0, p1 = b1, p2 = a2, p3 = b3, and p(k+4) is the other half of the same stage.

The outputs are restored to full swing inside dco_ring, so p0 to p7 are rail-to-rail logic. Each stage pair drives a level shifter (1 µm NMOS pull-downs, 0.42/0.15 µm cross-coupled PMOS), an inverter on each side, a weak cross-coupled inverter pair (0.42/0.5 µm) that pulls the two crossings together, and an output inverter. Every phase also carries one tap inverter, so p1 and p7, which feed the stop logic, see the same load as the others.

## Start and stop

While start is low, hold is high. Stage 0 is then switched off by its series gating devices, and its outputs are forced to a1 = 0 and b1 = 1. The rest of the ring settles into the matching static state (p0, p5, p6 and p7 low, p1 to p4 high), and the ring draws no current of its own.

A clamp (a 1.4/0.3 µm diode-connected NMOS behind a switch on holdg) takes the DAC current while the ring is held. It holds iout within 0.04 V of its running level from band 2 to band 13 at tt, so the DAC output stays in saturation and the first cycle after start is within 0.7% of the settled period.

When start rises, hold falls through one NOR gate and the buffered holdg and rung release stage 0. The first rising edge of p0 follows after about four stage delays plus the level shifter.

When start falls, hold is set only while p1 and p7 are both high. In that window a1 has already fallen and b1 has already risen, so forcing them changes nothing, and the ring stops at the next point where a1 would rise. No phase is cut to a runt pulse. The window is closed again well before a0 falls, so the stop cannot race the next a1 edge. The results of a testbench that drops start at four phases are given under Start latency.

## Current DAC

The band is a chain of four current mirrors. Each mirror multiplies by 1 or by a factor set by one band bit, so the band current is geometric in the band code.

| Bit | Factor | Units (base : extra) |
|---|---|---|
| band0 | 1.15 | 20 : 3 |
| band1 | 1.3226 | 31 : 10 |
| band2 | 1.75 | 12 : 9 |
| band3 | 3.059 | 17 : 35, on the output and on the fine reference |

The output leg sources 1.17 times the band current into iout. The fine DAC subtracts from it, so iout rises with code. A fine cell is switched in while its bit is low, and the full fine range is 0.296 of the output leg, which is ±17.4% of the current at code 512. The upper five bits are binary cells of one upper unit (1/108 of the output leg). The lower five bits come from a second reference divided by 32 through two mirrors. Every switch is built from unit devices repeated with its cell, so the drop across every switch is equal.

This is a binary first cut. The plan asks for thermometer-coded upper bits on a unit cell, which is needed once mismatch is simulated, because the code-512 carry of a binary DAC depends on a 0.1% ratio between one cell and the rest.

The mirrors use unit devices of 0.5/2 µm (NMOS) and 1/2 µm (PMOS). en low clamps every mirror gate to its rail and opens the ib switch, which leaves leakage only.

Note that the ring frequency rises more slowly than the current (about as its 0.7 to 0.8 power), so the fine range at band 7 is about −14% to +13.5% of frequency and the mean step is 0.027%. Adjacent bands are 11% to 17% apart in frequency at tt from band 1 to band 12, so they overlap by roughly 40% to 60%, not by a quarter. A quarter over sixteen bands would need a 16:1 frequency range, and bands above 12 already run out of DAC headroom.

Run dacop measures iout into 1.15 V at band 7 with an ideal 50 µA on ib (op analysis, schematic). The DAC is monotonic at every carry measured.

| Corner | One code (µA) | Carry 31 to 32 (codes) | Carry 511 to 512 (codes) |
|---|---|---|---|
| tt | 0.0290 | 0.73 | 0.73 |
| ss | 0.0290 | 0.36 | 0.36 |
| ff | 0.0298 | 0.83 | 0.83 |

## Clock buffers

Every path is a NAND2 with en, then two inverters. A path therefore inverts three times, and each output is fed from the opposite phase (ck_d0 from p4, ck_e0 from p5, ck_ret0 from p2, ck_ret1 from p6). Every phase drives two equal NAND gates, real or dummy, so the ring sees the same load on all eight phases.

| Path | NAND | Inverter 1 | Inverter 2 | Load |
|---|---|---|---|---|
| ck_d, ck_e | 0.84 / 0.84 | 0.5 / 1.0 | 1.6 / 3.2 | 38 fF |
| ck_ret | 0.84 / 0.84 | 0.5 / 1.0 | 1.6 / 3.2 | 35 to 40 fF |

clk_div comes from a transmission-gate master-slave flop clocked by p0, with its data taken from its own inverted output. en low resets the flop (clk_div low), holds every NAND output high and therefore every clock output low, and stops the clkbuf current apart from leakage. After en rises, the first rising edge of p0 raises clk_div.

## Results

Run check_clocks, tt, band 7, code 512, 30 ns with start at 6 ns, en at 3 ns (schematic):

| Figure | Value |
|---|---|
| Frequency | 498.8 MHz |
| Ring phase spacing error, p0 to p7 | within 0.2 ps |
| ck_d and ck_e spacing error | within 0.7 ps |
| ck_ret1 against ck_d1 | −5.8 ps |
| ck_ret0 against ck_d3 | +2.8 ps |
| Duty, every ck_d, ck_e and ck_ret | 49.6% to 49.7% |
| Duty, clk_div | 50.9% |
| p0 to ck_d0 delay | 186 ps |
| p0 rising to clk_div rising | 369 ps |
| p0 or clk_div edges before start | none |
| dco_dac current, running and held | 173.9 µA (0.313 mW) |
| dco_ring current, running | 244.1 µA (0.439 mW) |
| dco_ring current, held | 0.01 µA |
| clkbuf current, running | 540.5 µA (0.973 mW) |
| clkbuf current, en low | 0.14 µA |

The DCO (dco_dac and dco_ring) takes 0.75 mW against its 1.4 mW budget. clkbuf takes 0.97 mW against 0.8 mW. About 0.5 mW of that charges the loads themselves (eight slicer clocks of 38 fF and two retimer clocks of about 38 fF at 500 MHz), and the rest is the buffers and the divider.

## Frequency

Run fsweep, 11 ns with start at 1 ns (14 ns for bands below 3), p0 frequency averaged over the cycles after 3.5 ns, code 512 (schematic). At ss and ff only the bands in the table were run. A band marked "no start" gave no p0 edge.

| Band | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| 0 | no start | | |
| 1 | 260.2 | | |
| 2 | 288.0 | no start | 382.8 |
| 3 | 321.1 | | |
| 4 | 360.3 | | 480.9 |
| 5 | 401.7 | 323.9 | 535.8 |
| 6 | 448.4 | | |
| 7 | 498.6 | 392.5 | 662.2 |
| 8 | 563.0 | | |
| 9 | 644.1 | 488.5 | 821.1 |
| 10 | 689.5 | 538.5 | |
| 11 | 759.3 | | |
| 12 | 889.5 | | |
| 13 | 916.9 | 713.8 | 1191.8 |
| 14 | 1026.1 | | |
| 15 | 1044.5 | | |

Above band 12 the DAC output runs out of headroom at iout near 1.4 V, so bands 13 to 15 add little. The fine range was measured on band 7 at each corner (same run). The step is the mean over all 1023 codes.

| Corner | f at code 0 (MHz) | f at code 512 (MHz) | f at code 1023 (MHz) | Range | Mean step |
|---|---|---|---|---|---|
| tt | 426.9 | 498.6 | 565.8 | −14.4% / +13.5% | 0.027% |
| ss | 338.0 | 392.5 | 443.0 | −13.9% / +12.8% | 0.026% |
| ff | 569.1 | 662.2 | 748.8 | −14.1% / +13.1% | 0.027% |

Most of the spread between corners comes from ib, which the testbench takes through a resistor (lower at ss, higher at ff). The real bias block will move these figures.

## Settings for the lane

The code for 500 MHz is interpolated from the code-512 frequency with the mean step of band 7 at the same corner, so expect it to be off by a few tens of codes. 500 MHz falls inside bands 2 to 13 at every corner.

| Corner | Band | Code | f at code 512 of that band (MHz) |
|---|---|---|---|
| tt, 1.8 V, 25 °C | 7 | 522 | 498.6 |
| ss, 1.71 V, 105 °C | 9 | 602 | 488.5 |
| ff, 1.89 V, 0 °C | 4 | 662 | 480.9 |

| Power at tt, band 7, code 512 | mW |
|---|---|
| dco_dac | 0.313 |
| dco_ring | 0.439 |
| clkbuf | 0.973 |
| Start latency, start to p0 | 1.76 ns (−3.5 ps/°C) |

## Start latency

Run latency, band 7, code 512, start rising at 2 ns through a buf_2 cell, latency measured from the 50% point of start (schematic). At ss and ff band 7 is not the 500 MHz setting, so the ring part of the latency differs from what the lane will see there.

| Corner | f (MHz) | start to p0 (ps) | start to ck_d0 (ps) | start to clk_div (ps) |
|---|---|---|---|---|
| tt, 25 °C | 498.6 | 1755.8 | 1941.9 | 2125.0 |
| tt, 35 °C | not measured | 1720.5 | 1906.4 | 2090.5 |
| ss, 105 °C | 392.5 | 2302.5 | 2538.8 | 2798.3 |
| ff, 0 °C | 662.2 | 1292.7 | 1440.0 | 1580.5 |

The slope at tt is −3.5 ps/°C from start to p0. No p0 or clk_div edge appeared before start at any corner, and the first period after start is within 0.7% of the settled period (2013 ps at tt).

Run stoptest drops start at four phases of a running ring at tt (band 7, code 512) and reports the narrowest interval between two edges of p0 to p7, ck_d0, ck_e0, ck_ret0 and clk_div.

| start falls at | Narrowest interval | On | Ring edges later than 2.5 ns after the stop |
|---|---|---|---|
| 8.30 ns | 986.0 ps | p0 | none |
| 8.80 ns | 946.1 ps | p0 | none |
| 9.30 ns | 946.1 ps | p0 | none |
| 9.80 ns | 946.1 ps | p0 | none |

The half period is 1002 ps. No runt pulse appears, and the ring always stops. One p0 pulse near the stop is 56 ps short in three of the four cases. The clamp switching on while the last transitions are still in flight is the likely cause, and it has not been checked. Every clock still carries at least 94% of its half period.

## Design failures and fixes

**Frequency drift after start.** The first build let iout rise to vdd while the ring was held. The DAC output legs then left saturation and pulled the 6.5 pF gate line of the output mirror (pref3) through their gate capacitance. After start the line recovered with a time constant of about 20 ns, so the period grew from 1790 ps to 1940 ps over 50 ns, which also showed up as a false 16 ps skew in the phase spacing. The supply clamp now holds iout near its running level, and the period settles within two cycles (2018 ps, then 2005.7 ps).

**Fine DAC carries.** The lower fine reference ran 11% high, because MPG sits at a much larger drain voltage than its diode MP7 and both work in weak inversion. The code 31 to 32 carry then went backwards. MP7 was made 9 units instead of 8. The 511 to 512 carry was then 2.5 codes wide, because the single wide switch of the large cells had another threshold than the narrow one. Every switch is now built from unit devices repeated with its cell, and both carries are 0.73 of a code.

**Retimer clocks late.** With 100 fF assumed on the retimer clocks, ck_ret ran 43 ps behind the slicer clocks. Wider retimer paths brought it to 1 ps, but the real retimer and slicer pins then showed that both loads are close to 38 fF. The retimer paths are now copies of the slicer paths, and the spacing holds within 6 ps. A dummy NAND with its second input at vss gave p7 a 3 ps error, because its input capacitance differs from a gate that is enabled. The dummies are tied to en like the real gates.

**Clock buffer power.** The first chains were a NAND and three inverters per output. Feeding each output from the opposite phase removed one inverter from every path and 45 µA of current.

## Open items

- The level shifter takes about 460 ps from the ring node to p0, which makes up most of the start latency and of its temperature slope. A faster shifter (a PMOS-input comparator per phase) is the next step.
- The fine DAC has no thermometer segment yet, and no mismatch run was made.
- Band 0 at tt and band 2 at ss gave no p0 edge. The cause has not been found, and iout near 0.85 V at the level shifter gates is the first suspect. Use band 3 or above.
- clkbuf is over its 0.8 mW budget by 0.17 mW.
- The frequency and stop runs were not repeated with the final clkbuf.

## Testbenches on the DCO path

Two command benches, `dco` and `sleep`, and the table target `make dco_table` simulate the DCO path alone, written by `benches/dco_path.py`. The path deck holds bias, ctle, wakedet, start_delay, dco_dac, dco_ring and clkbuf as they are connected in the top, on one analog supply written `{vdd}`. The CTLE is there as the load on ib_ctle, with its inputs at the transmitter's idle common mode (1.2 V behind 50 Ω a side) and its outputs on the top's wire capacitance. The wakedet inputs are driven by a differential step behind 500 Ω a side (about the CTLE's output resistance) at a 1.45 V common mode, from −60 mV to +40 mV in 100 ps. The clocks carry the loads of the lane's DCO deck (28 fF on each ck_d and ck_e, 110 fF on ck_ret and clk_div), and the top's wire capacitors are on fire, start, iout and the phases. Every logic input (en_bias, en_ctle, en_clk, arm, force, band, code and sd_code) comes from a sky130_fd_sc_hd__buf_2 fed by a PWL source with 50 ps edges, so band and code can step within one run. The DAC output current is recorded by ngspice's `.probe` on the iout pin of the dco_dac instance.

Every run uses the lane's simulator settings (Gear integration, reltol 1e-3, 20 ps largest step), because the ring frequency depends on them by up to 0.1%: at tt, band 7, code 512 a 20 ps step gave 504.26 MHz, no step limit 503.55 MHz and trapezoidal integration 504.89 MHz. The DCO figures are therefore those that the lane decks reproduce, not an absolute frequency. All figures here are schematic figures.

### Start sequence

A run that starts the ring begins from an operating point with the bias and CTLE enabled and en_clk and arm low, so fire and the clk_div divider start cleared. en_clk rises at 1 ns, arm at 2 ns and the wake step at 4 ns, with sd_code at 64. The start latency is the time from the upward zero crossing of the differential wakedet input to the first rising edge of ck_d0.

### The dco testbench

`signoff sim signoff/rudi.toml dco --corner tt` runs three decks:

1. `dco_temp`, 10 °C from the corner toward the middle of the range (35 °C at tt, 95 °C at ss, 10 °C at ff). The corner header sets the temperature with `.temp`, so the deck sets the other temperature with `option temp=...` in its control block before its analyses, which ngspice applies to every analysis that follows. It first records the DAC current of every band at code 512 by DC sweeps of the band inputs with the ring held, then starts the ring at band 7, code 512.
2. `dco_table` at the corner temperature. It starts the ring at band 7, code 512, then steps to the band whose code-512 frequency lies nearest 500 MHz and measures codes 0 and 1023, then the carries 255 to 256, 767 to 768 and 511 to 512, then steps the supply by 10 mV at code 512, and last measures codes 0 and 1023 of the next band near 500 MHz. A new band settles for 12 ns. A jump within the band (to code 1023 and to the lower code of each carry) settles for 16 ns, the upper code of a carry, one code away, for 8 ns, and the supply step for 12 ns. Each window is 7 ns (8 ns at code 0), which holds at least three rising edges of ck_d0 down to 375 MHz.
3. `dco_band0`, band 0 at code 0, started from its own operating point.

The bands to measure are chosen from the DC survey: the band 7 frequency 10 °C away is scaled to each band by its DAC current to the power 0.75, and the two bands nearest 500 MHz within a factor of 1.2 are taken. This estimate only chooses the bands. Whether a band holds 500 MHz is decided on its measured frequencies at codes 0 and 1023.

| Figure | Meaning |
|---|---|
| `bands_holding_500mhz` | Bands measured with f(code 0) ≤ 500 MHz ≤ f(code 1023) |
| `f_bB_cC_mhz` | Frequency of ck_d0 at band B, code C, from a line through its rising edges over the window. The carries are measured on the first band only. |
| `step_bB_cC_ppm` | f(C)/f(C − 1) − 1 across the carry into code C |
| `band0_code0_mhz`, `band0_oscillates` | Band 0 at code 0 from a start; it oscillates when ck_d0 rises at least three times from 16 to 30 ns |
| `supply_ppm_per_mv` | Magnitude of the frequency change over the 10 mV supply step, per mV |
| `temp_ppm_per_c` | Frequency change from the corner to 10 °C away, per °C, with its sign, over the same window 8 to 16 ns after the wake step at band 7, code 512 |
| `start_latency_ns` | Start latency at band 7, code 512 |
| `start_slope_ps_per_c` | Magnitude of the start latency change over 10 °C |

The log gives every window with its edge count and the drift from its first half to its second, which shows whether a point had settled.

### The sleep testbench

`signoff sim signoff/rudi.toml sleep --corner tt` first simulates the whole receiver (spice/rudi_rx.sp) with every enable low and the codes held by tie cells (CTLE code 11, band 7, code 512, sd_code 64, trims 0), the transmitter holding a steady 0. The slicer clocks are high in this state and the slicers see equal inputs, so the operating point settles on the balanced state of their latches, which a real latch leaves on its mismatch. The deck therefore holds each latch resolved with `.ic` for the operating point and lets it go at the start of a 2 ns run. `power_mw` is the power of the seven block supplies averaged over its second nanosecond. The log also gives the power with the latches left balanced.

It then runs the wake on the path deck. The wake deck starts from an operating point with every enable low. en_bias and en_ctle rise at 2 ns, en_clk and arm rise at the end of the default 24 ns warm-up (26 ns), and the wake step arrives 2 ns later. The settled deck is the same with bias and CTLE enabled in its operating point and the start sequence above.

| Figure | Meaning |
|---|---|
| `power_mw` | Receiver power in SLEEP |
| `warmup_ns` | Time from en_bias until the DAC output current stays within 75 ppm of its value in the settled deck while the ring is held (averaged from 0.5 to 4 ns). Only the samples up to the wake step are judged, because the ring draws a different current once it runs. When the current is still outside the band at the wake step, the figure is the whole 26 ns, a lower bound, and `warmup_settled` is 0. |
| `wake_ring_started` | 1 when ck_d0 rises after the wake step |
| `wake_freq_error_ppm` | Magnitude of the frequency error over the first 20 cycles after the wake step, against the settled deck |
| `wake_start_error_ps` | Magnitude of the start latency difference against the settled deck |
| `wake_latency_ns` | Start latency from SLEEP |

When the ring gives no clock after the wake step, the two error figures do not exist, so their rows fail as unmeasured while the bench still reports the power and the warm-up.

### Records for the model

`model_records(band, code)` in benches/dco_path.py returns the dco, dco_supply_ppm_per_mv, dco_temp_ppm_per_c, start_slope_ps_per_c and start_cycle records of the model's parameter file from one deck with two analyses. The first starts the ring at the given band and code, runs 40 cycles and a settled window, steps the supply, and measures codes 0, 512 and 1023 of the band and its neighbours. The second repeats the start 10 °C away. A point that gives no clock gets no record. `signoff sim benches/dco_table.toml dco_records --corner tt` runs it at band 7, code 512 and prints the records in its log.

### DCO table

`make dco_table` runs `signoff sim benches/dco_table.toml dco_table` at tt, ss and ff, outside CI, and writes build/dco_table/table.md. One run per corner starts the ring at band 0, code 0 and steps through codes 0, 256, 512, 768 and 1023 of every band, 12 ns after a band change and 4 ns after a code change, then 5 ns of measurement. The frequency comes from the four data clocks together, so a short window holds enough edges. It is good to about 0.1%, enough for the table but not for the steps, which come from the dco bench.

The table below comes from `make dco_table` at tt (`signoff sim benches/dco_table.toml dco_table --corner tt`, 1407 s of ngspice CPU time) on the blocks of commit c3b6d4c, in MHz. The runs at ss and ff were stopped from outside before they finished and have not been repeated, so the target has not yet been run to its end on these blocks.

| Band | code 0 | code 256 | code 512 | code 768 | code 1023 |
|---|---|---|---|---|---|
| 0 | 357.5 | 405.7 | 423.6 | 450.6 | 469.7 |
| 1 | 368.7 | 399.5 | 433.3 | 461.4 | 482.7 |
| 2 | 377.7 | 424.5 | 454.1 | 472.4 | 494.5 |
| 3 | 377.2 | 414.9 | 444.7 | 478.8 | 505.6 |
| 4 | 397.6 | 436.5 | 461.8 | 491.1 | 523.2 |
| 5 | 408.8 | 438.1 | 479.9 | 505.1 | 532.2 |
| 6 | 420.4 | 460.9 | 492.9 | 518.2 | 551.3 |
| 7 | 427.8 | 468.9 | 501.2 | 531.5 | 557.3 |
| 8 | 440.1 | 481.8 | 520.7 | 552.9 | 585.8 |
| 9 | 465.6 | 502.5 | 527.5 | 560.0 | 602.8 |
| 10 | 480.6 | 514.9 | 553.4 | 589.9 | 607.1 |
| 11 | 497.0 | 535.7 | 571.4 | 594.1 | 636.9 |
| 12 | 513.0 | 556.6 | 586.2 | 621.9 | 652.1 |
| 13 | 532.2 | 576.6 | 600.0 | 646.7 | 680.8 |
| 14 | 552.1 | 590.4 | 632.7 | 667.1 | 701.7 |
| 15 | 574.0 | 606.9 | 651.0 | 692.9 | 728.2 |

The bands are only 2% to 4% apart, so each band overlaps most of its neighbours, and with the bands switched while the ring runs the frequency does not rise with the band at every code (band 1 at code 256 lies below band 0, band 3 at code 0 below band 2).

### Results

The runs below are schematic figures of bias and dco_dac as redesigned for the wake (merged from the design branch at commit c3b6d4c), with the other blocks as committed. Each was made with `signoff sim signoff/rudi.toml sleep --corner C` or `... dco --corner C`.

| sleep figure | tt | ss | ff |
|---|---|---|---|
| power_mw | 0.0443 | 0.2545 | 0.0541 |
| warmup_ns | 19.30 | 26.0, not settled | 15.21 |
| iout at the wake step against settled | 2 ppm | 117 ppm | 6 ppm |
| wake_freq_error_ppm | 23.7 | 5.1 | 4.6 |
| wake_start_error_ps | 2.32 | 3.82 | 2.56 |
| wake_latency_ns | 4.6089 | 5.7024 | 3.7664 |
| ngspice CPU time (s) | 281 | 267 | 362 |

At tt the DAC current settles as a single pole and enters the 75 ppm band 19.3 ns after the enables. At ss it is 534 ppm off at the end of the warm-up and 117 ppm off at the wake step, about 2.6 ns a time constant, so the warm-up there is near 31 ns. The SLEEP power at ss is about six times the typical figure, and which supply draws it has not been looked at.

| dco figure | tt | ss | ff |
|---|---|---|---|
| Bands holding 500 MHz | 7, 6 | 11, 10 | 1, 0 |
| First band, code 0 / 1023 (MHz) | 434.85 / 560.55 | 442.42 / 557.81 | 432.07 / 561.05 |
| Step into code 256 (ppm) | −1999 | −2221 | −3783 |
| Step into code 512 (ppm) | −1823 | −2345 | −3422 |
| Step into code 768 (ppm) | −1812 | −2426 | −3366 |
| Second band, code 0 / 1023 (MHz) | 422.65 / 545.52 | 430.87 / 542.03 | 421.89 / 548.16 |
| Band 0, code 0, after a start | 361.70 MHz | no clock | 421.71 MHz |
| supply_ppm_per_mv | 443.2 | 300.5 | 279.9 |
| temp_ppm_per_c | +268.1 | +376.4 | +127.0 |
| start_latency_ns (band 7, code 512) | 4.6066 | 5.7062 | 3.7689 |
| start_slope_ps_per_c | 0.832 | 1.392 | 0.845 |
| ngspice CPU time (s) | 551 | not kept | 747 |

The CPU time of the ss run was lost with its log, which the next run cleared. The tt column was run with 4 ns before the upper code of each carry and before the supply window, and the ss and ff columns with 8 ns and 12 ns. At tt the ring held 499.7 MHz at code 511 and, after the carry to 512, settled over about 10 ns towards 498.2 MHz, so the major carries step backwards by about 3000 ppm (a dozen mean steps of 250 ppm), while the DAC current of the first redesign stepped by only 47 ppm from code 511 to 512 in a DC operating point. After the 10 mV supply step the frequency rose by 1.4% in two cycles and relaxed over 10 ns to about 0.4% above its value before the step.

The first-cut blocks showed the failure the sleep bench was written for. From SLEEP at tt the DAC output stayed at 0.28 V with no current 26 ns after the enables, and the ring gave no clock within 48 ns of the wake step, while the SLEEP power was 0.3 µW. The dco bench at tt gave no clock at band 0, code 0 after a start. The first redesign (commit fe33a4c) started the ring from SLEEP, but at ss its held state depended on how it was reached (iout at 1.11 V and 70 µA after the wake, 1.37 V and 111 µA in the deck started settled), which gave 475 ppm and 72 ps of wake error.

### Testbench problems met and their fixes

**Band survey by transient.** The first dco bench stepped all sixteen bands at code 512 for 3.5 ns each after one start. The first-cut DAC did not follow a band change within that time (the frequency moved from 497 to 453 MHz over bands 0 to 7 and jumped to 1.1 GHz at band 8), so the survey chose the wrong bands. The bench now takes the DAC current of every band from DC sweeps, which costs about 75 s of CPU, and scales the band 7 frequency by it.

**Balanced slicer latches in SLEEP.** The first SLEEP power came out at 1.05 mW, of which 0.56 mA flowed in the slicer supply. With the clocks held high and equal inputs, the operating point had put every StrongARM latch on its balanced state, with both outputs at 0.80 V. Holding the latches resolved with `.ic` for the operating point gives 0.12 µA in the slicer supply.

**Short windows.** Windows of three or four ck_d0 edges after a 2 ns settle gave steps of up to 1% and drifts of several thousand ppm within a window, because the ring was still recovering from the code jump before it. Each carry is now approached through its lower code after 16 ns, and the upper code is measured 8 ns after the one-code step, because the redesigned DAC still moves by about 300 ppm for 10 ns after a major carry. The drift column of the log shows what is left.

**End of run.** With the redesigned DAC two table runs stopped with a vanishing time step exactly at tstop, after every point had been written (trouble at the CTLE input source, at 185 ns and again at 185.5 ns with the run extended). A 60 ns run of the same deck ended cleanly. Every run now goes 0.5 ns past its last window, and a run that stops in this way exactly at tstop is kept only when every output file reaches tstop. The cause was not found.

**Twenty cycles at ss.** At ss the ring ran at 449 MHz and started 5.7 ns after the wake step, so 48 ns after the step held only 20 edges and the frequency over the first 20 cycles could not be measured. The wake decks now run 60 ns past the wake step.
