# DCO, start path and clock buffers

The lane's clock comes from a held ring oscillator that the first data transition releases. bias keeps a small PTAT and Vgs/R core running at all times and sinks the DAC reference ib_dac, also in SLEEP. dco_dac turns ib_dac into the ring current set by a 4-bit band and a 10-bit fine code, and its input side stays on in SLEEP. dco_ring is a current-fed ring of four pseudo-differential stages that runs at 500 MHz and gives eight full-swing phases 250 ps apart. While start is low, stage 0 is held and the ring draws no current of its own. clkbuf buffers the phases to the slicer and retimer clock pins and divides p0 by two for clk_div. wakedet latches fire on the first upward zero crossing of the CTLE output after arm is asserted, and start_delay delays the rising edge of fire by a programmable time and drives start.

The start-delay code places the first data-clock edges at the eye centre. start_cal in the logic searches it on training bursts and then tracks temperature with at most one step a burst (see Logic). Every figure in this note comes from ngspice on the schematic, with junction areas and estimated wire loads.

## Ports

Every block also has vdd and vss (1.71 to 1.89 V).

| Block | Inputs | Outputs |
|---|---|---|
| bias | en (high sources ib_ctle and ib_det) | ib_ctle, ib_det (50 µA sources, off in SLEEP), ib_dac (sink, 7.3 µA at tt, on in SLEEP) |
| dco_dac | en (output cells), band3 to band0 (input diode of 34 − band units), code9 to code0 (fine code), ib (from ib_dac) | iout (ring current) |
| dco_ring | iout, start (high runs, low holds after a whole cycle) | p0 to p7 (p(k+4) is the complement of pk) |
| clkbuf | p0 to p7, en (low holds every clock high and clk_div low) | ck_d0 to ck_d3, ck_e0 to ck_e3 (slicers), ck_ret0, ck_ret1 (retimers), clk_div (p0 / 2) |
| wakedet | inp, inn (CTLE outputs, common mode 1.3 to 1.6 V), arm (low clears fire), force (raises fire without data), ib (50 µA) | fire (latched detection) |
| start_delay | in (fire), code6 to code0 (delay code), en (low holds out low) | out (start of dco_ring) |

## Results

The sign-off figures come from the CI run of commit 13b039a, on the decks described under Benches.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Warm-up from SLEEP, DAC current within 75 ppm (at most 24 ns) | 15.7 ns | 19.8 ns | 13.2 ns | sleep |
| Ring frequency over 20 cycles from SLEEP against settled (at most 75 ppm) | 0.0 ppm | 0.1 ppm | 0.0 ppm | sleep |
| Start latency from SLEEP against settled (at most 5 ps) | 0.00 ps | 0.01 ps | 0.00 ps | sleep |
| Receiver power in SLEEP, codes held (at most 0.5 mW at tt) | 0.049 mW | | | sleep |
| DCO supply sensitivity, settled after 10 mV (at most 50 ppm/mV) | 2.96 | 9.48 | 6.96 | dco |
| Start path temperature slope (at most 2 ps/°C) | 0.02 | 1.65 | 1.25 | dco |
| Band 0, code 0 (must oscillate) | 344.9 MHz | 316.5 MHz | 401.5 MHz | dco |

The figures below are not sign-off rows. They come from `signoff sim signoff/rudi.toml dco --corner C` and `... sleep --corner C` on the blocks of commit d8c3627, on Gear decks at a 20 ps largest step, before every DCO path deck moved to trapezoidal integration.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bands holding 500 MHz | 9, 8 | 12, 13 | 3, 2 |
| First band, code 0 and 1023 | 440.62, 568.12 MHz | 435.52, 551.81 MHz | 431.73, 561.85 MHz |
| Step into codes 256, 768 and 512, 8 ns after the step | −2219, −2215, −2273 ppm | −3072, −3573, −3380 ppm | −1546, −1909, −1584 ppm |
| Temperature coefficient, best band, code 512 | +167.19 ppm/°C | +14.89 ppm/°C | +342.65 ppm/°C |
| Start latency, best band, code 512 | 4.2404 ns | 5.1651 ns | 3.6958 ns |
| Start latency from SLEEP | 4.3305 ns | 5.3720 ns | 3.5457 ns |
| Receiver power in SLEEP | 48.6 µW | 45.2 µW | 59.3 µW |

The start path blocks were characterised by block testbenches that are not part of the repository. No mismatch run was made for either block.

| Figure (block testbench run) | tt | ss | ff |
|---|---|---|---|
| wakedet latency, pulse to +30 mV from −60 mV (wd_cases) | 184 ps | 235 ps | 145 ps |
| wakedet latency, step to +20 mV (wd_cases) | 198 ps | 253 ps | 155 ps |
| start_delay, code 0 (sd_codes) | 1498 ps | 1966 ps | 1213 ps |
| start_delay, span from code 0 to 127 (sd_codes) | 1340 ps | 1876 ps | 1118 ps |
| start_delay, mean step (sd_codes) | 10.5 ps | 14.8 ps | 8.8 ps |

## Running the benches

| Command | What it runs |
|---|---|
| `signoff sim signoff/rudi.toml dco --corner tt` | The dco bench at one corner |
| `signoff sim signoff/rudi.toml sleep --corner tt` | The sleep bench at one corner |
| `make ring_stop` | The stop at eight ring phases at tt, ss and ff, outside CI |
| `make dco_carries` | Band ends, major carries and a supply step within a run at tt, ss and ff, outside CI |
| `make dco_table` | The full band and code table, outside CI, into build/dco_table/table.md |

The crossed corners are run by `benches/crossed_corners.py` (see Crossed corners), and `signoff sim benches/dco_table.toml dco_records --corner tt` prints the model's DCO records.

## Bias

The core is a PTAT cell. XM2 (eight units) and XM1 (one unit) run in weak inversion and put their Vgs difference, about 89 mV at tt, across XRref (about 23 kΩ), which sets about 3.5 µA in each branch (3.51 µA at tt in the operating point). Only 89 mV sits across XRref, so XM2 is 4 µm long and held by the cascode XM2c against DIBL. Its gate vcas comes from its own resistor and two diodes. Note that vcas must not be derived from the core, because that gives the core a second operating point at a few hundred nA. XMst1 to XMst3 start the core from its zero state. XMst1 is a weak pull-up on the start node (0.55, 0.37 and 0.76 µA at tt, ss and ff), and while start is high XMst3 pulls core_p down, so the mirrors push current into the core. XMst2, half of XM1 on core_n, senses the core current itself and outsinks the pull-up once the core carries 20% (ss) to 40% (ff) of its current, which ends the start pulse with start near 25 mV. A third mirror, XMP3, feeds two stacked diodes that make core_c, the gate line of the output cascodes and of the Vgs/R devices, with the full core current.

| Output | Made of | tt | ss | ff | In SLEEP |
|---|---|---|---|---|---|
| ib_dac (sink) | PTAT part XMdac under XMdacc, plus XMdct over XRdac (about Vgs/R) | 7.3 µA | 6.3 µA | 8.3 µA | on |
| ib_ctle, ib_det (sources) | 20 units each from pgate through XMs1 and XMs2 | 50 µA | 46 µA | 64 µA | off |

The mix makes ib_dac fall by about 800 ppm/°C at tt (−790 ppm/°C from 15 °C to 35 °C, bias alone). The ring rises by about 850 ppm/°C at a fixed current and follows about the 0.72 power of the current, so the mix cancels roughly two thirds of the ring's drift. pgate recovers within 5 ns from the kick of the drain switches at en.

## Current DAC

ib_dac is drawn from a diode of 34 − band units (19 fixed, plus 1, 2, 4 and 8 units switched in while band0 to band3 are low), so one output unit carries ib_dac / (34 − band) and every band scales the fine range with it. The units are 0.42/0.15 µm PMOS. Every unit, in the diode as at the output, sits under the same cascode (0.42/0.5 µm, gate vcp) and the same switch above it, so the ratio holds while vcp settles.

| Cells | Units | Codes | Switched by |
|---|---|---|---|
| base | 252 | code 0 at 84% of the band centre | en |
| seven segments | 12 each | 128 each | code9 to code7, thermometer |
| binary | 6 and 3 | 64 and 32 | code6, code5 |
| lower cells | 1 to 16 code units | 31 in all, subtracted | code4 to code0 low |

The lower five bits come from a sub-reference. Six units feed an NMOS diode of 62 units (xl), whose 1 to 16 unit copies draw from ubase, the drain node of the base units, while their bit is low. ubase moves by only 0.25 V at a wake, and the cells keep running in SLEEP, so xl is not kicked. The feed has a second cascode, and the 62 units (rather than 64) centre the carry steps at all three corners.

vcp, which must track vdd, is held by a small diode in SLEEP and by XMvcpa and XRvcpa at 80 µA while en is high. vcn sets the lower cascodes from two stacked diodes, fed by eight units of ib in SLEEP and sixteen more from XMvcna while en is high. XCkick, a 4 fF MIM capacitor from en to ib, returns the charge that the output units' falling drains pull through their gate overlap at en.

The DC carries below come from run dacdc (bias and dco_dac with iout held at 1.11 V, band 7, blocks of commit d8c3627, reltol 1e-5), in units of the mean code step. Every upper carry is also a carry of the lower five bits, so the columns agree. Note that gmin 1e-15, abstol 1e-14 and vntol 1e-9 gave wrong operating points and false carries of up to +36 steps.

| Corner | Mean step | 31 to 32 | 127 to 128 | 511 to 512 |
|---|---|---|---|---|
| tt | 25.4 nA | +0.91 | +0.91 | +0.91 |
| ss | 22.0 nA | +0.93 | +0.93 | +0.93 |
| ff | 29.1 nA | +0.49 | +0.48 | +0.49 |
| ff_high_rc | 21.6 nA | +0.22 | +0.22 | +0.22 |

At band 7 the fine range is −14.6% and +12.6% of the code-512 frequency, and the largest step is about 0.027% at code 0. The bands lie 2% to 4% apart (full table at tt on the blocks of commit c3b6d4c), so every band overlaps most of its neighbours.

## Ring

Each stage is a pair of inverters (input PMOS 2/0.15 µm, lvt input NMOS 1/0.15 µm) with a cross-coupled keeper pair of about half their strength. The PMOS sources sit on iout, which settles where the ring draws exactly the DAC current (1.11 V at 500 MHz, tt). The pull-downs are lvt because the gate drive is only about 1.1 V. Stage 0 carries series gating devices, force devices and pins, and stages 1 to 3 carry the same devices tied off, so every ring node sees the same load. The phases are p0 = a0, p1 = b1, p2 = a2, p3 = b3, and p(k+4) is the other half of the same stage.

Each stage pair drives a level shifter, an inverter on each side, a weak cross-coupled inverter pair that pulls the two crossings together, and an output inverter. Each cross-coupled PMOS of the shifter is in series with a PMOS next to vdd that the opposite input gates. Every phase carries one tap inverter, so p1 and p7, which feed the stop logic, see the same load as the others. The shifter takes about 460 ps from the ring node to p0, which is most of the start latency and of its temperature slope.

In SLEEP every ring node sits at ground, where the shifters would float and draw about 20 µA a stage. A detector raises sleep while iout is below about 0.6 V and turns on one minimum-size pull-down per shifter into the held ring's state, balanced by a dummy on the other side. In run phase (tt, settled) the eight phases are spaced within 0.2 ps of 250 ps with a duty cycle of 48.65%.

## Start and stop

While start is low, hold is high. Stage 0 is switched off by its series gating devices and forced to a1 = 0 and b1 = 1, and the rest of the ring settles into the matching static state. The inner stack nodes of stage 0 are pinned at the levels where the input devices pass no current. A clamp takes the DAC current while the ring is held. It is a 3/0.45 µm PMOS diode in parallel with a 1.2/0.3 µm NMOS diode, behind a switch on holdg, and with the 0.55 pF that the DAC adds to iout it makes a pole of about 2.2 ns at ss. It holds iout near its running level (1.097 V held against 1.112 V running at tt, commit 180f06f).

The clamp's level falls by about 0.3 mV/°C, against about 0.86 mV/°C for the running ring, so the ring's share of the start latency falls with temperature and offsets most of the start-delay line's rise. In the slope run (tt, band 7, code 512, start-delay code 64, a 0.5 V step into the CTLE, 25 °C against 35 °C) the start-delay line rose by +2.77 ps/°C, the ring's share fell by −2.64 ps/°C, and the whole path of 4377.6 ps moved by +0.11 ps/°C.

When start rises, hold falls through one NOR gate and the first rising edge of p0 follows after about four stage delays plus the level shifter. The stop sequence ends every burst. After the word domain has frozen, arm falls, fire clears, and start falls through the start-delay line. hold is then set only while p1 and p7 are both high, where a1 has already fallen and b1 risen, so the ring stops at the next point where a1 would rise and no phase is cut. en_clk falls one reference cycle (8 ns) after arm and resets clk_div low. Every clk_div pulse must stay whole at any phase of the stop, because a cut pulse could upset the word domain while it updates the held DCO code.

The stop latch has a second, released operating point. Every burst ends with the latch set, so every deck clamps it set for the operating point with `.ic v(xring.hold)={vdd} v(xring.ylatch)=0`.

## Clock buffers

Every path is a NAND2 with en, then two inverters, so each output is fed from the opposite phase (ck_d0 from p4, ck_e0 from p5, ck_ret0 from p2, ck_ret1 from p6). The retimer paths are copies of the slicer paths. Every phase drives two equal NAND gates, real or dummy, and the dummies are tied to en like the real gates. clk_div comes from a transmission-gate flop clocked by p0 that toggles on its own inverted output. en low resets it, holds every clock output high and stops the clkbuf current, and the slicers then sit in their evaluate phase, where a resolved StrongARM draws no current.

## Wake detector

The detector is a continuous-time comparator followed by a set-reset latch. Three resistively loaded NMOS pairs amplify the CTLE outputs, and the fourth stage, an NMOS pair with a PMOS mirror load, drives the set stack of the latch gate directly, because each logic stage cost about 35 ps at ss.

The latch computes fire = force + arm · (o4 + fire), so arm low clears fire unless force is high. A weak keeper holds fire_b high while the detector waits. Once fire is latched, switches in the sources of all four tails open, so the comparator draws only leakage and ignores later data. ib takes 50 µA into a 4/0.5 µm NMOS diode, and the tails are 4, 4, 4 and 6 copies of it. Note that fire rises at once if inp − inn is already positive when arm rises. The line idles at a steady 0, so this does not happen in normal operation.

In run wd_cases the input comes from a PWL source with 60 ps edges behind 700 Ω a side, and the latency runs from the zero crossing at the pins to fire at vdd/2. The first real edge peaks at 30 to 45 mV on the long channel, and over that range the latency changes by at most 15 ps (ss), within the budget for the spread. fire stays below 11 mV for 7 ns of a steady −50 mV input with arm high. The comparator draws 0.70 mA at tt while it waits, and settles within 0.2% 10 ns after the bias is enabled at ss (run wd_turnon).

The latency exceeds 250 ps at ss for steps of 20 mV and less (`wakedet_latency`). start_cal relies on the latency that the characterisation measures on the real preamble. The input offset was not simulated, and it must stay well inside the 50 mV idle margin and the 30 mV first-edge peak.

## Start-delay line

The line is a chain of eight delay stages between an input NAND, gated by en, and an output driver. In each stage a driver inverter charges a loaded node x, which falls on a rising in, so only the driver NMOS times the delay. Each x node carries 6 fixed units and a set of switched units, each a PMOS switch in series with a 1 × 1 µm NMOS gate capacitor. The MOS gate tracks the driver's oxide, so the step varies less across corners than with MIM units, and the ss to ff step ratio must stay under 2.5 to meet both the step and the span limit.

code6 to code4 select seven thermometer segments of 15.5 units on stages 1 to 7, and code3 to code0 switch 8, 4, 2 and 1 units on stage 8. Every select is driven by the same inverter, so the segment weights agree. The line is static CMOS, and a falling in also propagates, so the stop sequence can close the start gate.

Run sd_sweep_ss steps through all 128 codes at ss, where the delay is monotonic and the step lies between 12.4 and 16.1 ps against the 20 ps limit, and at ff the step lies between 7.2 and 9.7 ps at every segment boundary (run sd_bounds_ff). The span at ff is 1118 ps against the 1 ns limit. Monotonicity under mismatch has not been simulated.

## SLEEP and wake

In SLEEP only the bias core and the DAC's diode line (7.3 µA at tt), lower reference (1.7 µA), vcn branch (2.2 µA) and vcp branch (about 1 µA) stay on. The warm-up budget of 24 ns for 75 ppm gives each pole about 2.5 ns. The time constants below were fitted to each node's decay from 12 ns to 22 ns in a copy of the sleep bench's wake deck (band 7, code 512, blocks of commit d8c3627) that keeps arm low until 50 ns. The fits, like the DC carry run and the code step under Open items, are design checks made with scratch scripts outside the benches, and no project measurement or test covers them.

| Node | ss | ff_high_rc |
|---|---|---|
| ib (diode line) | 3.0 ns | 2.1 ns |
| vcp | 2.8 ns | 2.1 ns |
| iout (node) | 2.2 ns | 2.1 ns |
| xl | 2.7 ns | 2.2 ns |
| vcn | 2.8 ns | 2.3 ns |
| core_c (bias) | 2.5 ns | 2.9 ns |
| DAC output current | 2.2 ns | 2.1 ns |

A faster core_c or xl needs more current in SLEEP, where the power is already close to its 50 µW budget at tt. While active, bias draws 0.200, 0.179 and 0.267 mW and dco_dac with dco_ring 0.299, 0.262 and 0.353 mW at tt, ss and ff, measured before core_c and vcn got their added currents (about 2.6 µA and 4.3 µA more at tt from the unit ratios).

## Benches

### DCO path deck

`benches/dco_path.py` writes the deck that the dco, sleep and ring_stop benches, `make dco_table` and the characterisation's DCO records share. It holds bias, ctle, wakedet, start_delay, dco_dac, dco_ring and clkbuf as the top connects them, on one analog supply. The CTLE loads ib_ctle, with its inputs at the transmitter's idle common mode, and the wakedet inputs get a step from −60 mV to +40 mV in 100 ps behind 500 Ω a side. Each ck_d and ck_e output carries 28 fF and ck_ret0, ck_ret1 and clk_div 110 fF each. A logic input that changes within a run comes from a sky130_fd_sc_hd__buf_2, and a held one from a sky130_fd_sc_hd__conb_1 tie cell. The DAC output current is recorded by `.probe` on the iout pin of dco_dac. Every deck that times the ring integrates trapezoidally at a 10 ps largest step (see Lane bench, Ring timing).

A start begins from an operating point with the bias and CTLE enabled, en_clk and arm low and the stop latch clamped set. en_clk rises at 1 ns, arm at 2 ns and the wake step at 4 ns, with sd_code 64. The start latency runs from the upward zero crossing of the wakedet input to the first rising edge of ck_d0.

### dco bench

The dco bench runs two decks. `dco_temp`, 10 °C from the corner toward the middle of the range, starts the ring at band 7, code 512 and reads band 7's held DAC current, and a second transient at the corner temperature starts band 0 at code 0. `dco_slopes` starts the ring at code 512 of the band nearest 500 MHz (the best band), then repeats the start 10 °C away and with the analog rail 10 mV higher (`alter vdd_a dc = ...`), each from its own operating point.

The current of band b is band 7's held current times 27 / (34 − b), which DC sweeps confirmed within 0.13% (tree 4377ba7), and the frequency is scaled by that current to the power 0.75 to choose the two bands to measure. The supply and temperature figures compare the four cycles of ck_d0 after 16 ns of each start. The first four cycles after a start are 2.6%, 0.7%, 0.17% and 0.07% long at tt, and later errors alternate in sign, so an even number of cycles is taken. These cycles give the settled figure of two starts held for 110 ns at tt to about 2%.

| Figure | Meaning |
|---|---|
| `bands_holding_500mhz` | Bands with f(code 0) ≤ 500 MHz ≤ f(code 1023) |
| `f_bB_cC_mhz`, `step_bB_cC_ppm` | Frequency at band B, code C, and f(C)/f(C − 1) − 1 across a carry of the best band |
| `band0_code0_mhz`, `band0_oscillates` | Band 0 at code 0 from a start, oscillating when ck_d0 rises at least three times from 16 to 30 ns |
| `supply_ppm_per_mv` | Magnitude of the settled frequency change per mV (row dco_supply) |
| `temp_ppm_per_c` | Signed frequency change per °C |
| `start_latency_ns`, `start_slope_ps_per_c` | Start latency at code 512 of the best band, and the magnitude of its change per °C |

`make dco_carries` also measures a supply step within one run, which reads 280 to 460 ppm/mV and is not a settled figure, because the period then relaxes for tens of nanoseconds.

### sleep bench

The sleep bench first simulates the whole receiver (spice/rudi_rx.sp) for 2 ns with every enable low, the codes held by tie cells (CTLE code 11, band 7, code 512, sd_code 64, trims 0) and the transmitter at a steady 0. The slicers see equal inputs with their clocks high, so the deck holds each latch resolved with `.ic`, because a balanced latch draws about 1.3 mW more at tt. `power_mw` averages the seven block supplies over the second nanosecond.

It then runs two starts on the DCO path deck. The settled deck has bias and CTLE enabled in its operating point and runs 54 ns past the wake step. The wake deck starts with every enable low. en_bias, en_ctle and en_clk rise at 2 ns, as the logic raises them on entering WARMUP, arm rises after the default 24 ns warm-up, and the wake step arrives 2 ns later. The warm-up is read on a Gear deck of its own, because trapezoidal integration at 10 ps leaves the DAC current's slow tail about 150 ppm off.

| Figure | Meaning |
|---|---|
| `power_mw` | Receiver power in SLEEP |
| `warmup_ns` | Time from en_bias until the DAC output current stays within 75 ppm of the settled deck's held value, judged up to the wake step. When it is still outside the band there, the figure is 26 ns, a lower bound, and `warmup_settled` is 0. |
| `wake_freq_error_ppm` | Magnitude of the frequency error over the first 20 cycles after the wake step, against the settled deck |
| `wake_start_error_ps` | Magnitude of the start latency difference against the settled deck |
| `wake_latency_ns` | Start latency from SLEEP |

When the ring gives no clock after the wake step (`wake_ring_started` 0), the two error rows fail as unmeasured.

### Records, table and stop

`model_records` in benches/dco_path.py gives the model's DCO and drift records from one deck. It measures the settled frequency from 36 to 41 ns after a start (within 50 ppm of the frequency 100 ns later) and then steps through codes 0, 512 and 1023 of the table bands, points that can be about 1% off but serve to choose a band and a code. `make dco_table` steps one run a corner through five codes of every band, good to about 0.1%. It was last run to its end at tt only, on the blocks of commit c3b6d4c before the ring's redesign (`dco_table`).

`ring_stop` (`benches/ring_stop.py`) has no row and runs outside CI. At the first DCO record of `model/params/CORNER.txt` it runs eight decks that drop arm one eighth of a ring period later each, and `rudi_measure pulse-widths` takes every pulse of the clocks. The bench fails when the narrowest clk_div pulse is below 0.9 of the median of its level, on any runt, when p0 ends in more than one state, or when p0 still moves in the last 4 ns before en_clk falls. The slicer and retimer clocks are reported only, because a short pulse after clk_div has stopped reaches no word.

| `make ring_stop`, tree of commit 9e8e768 | tt | ss | ff |
|---|---|---|---|
| `narrowest_clk_div_pulse_ps` | 2072.9 | 2028.2 | 2096.1 |
| `clk_div_pulse_ratio` | 0.981 | 0.989 | 0.985 |
| `narrowest_clock_pulse_ratio` | 0.990 | 0.204 | 0.989 |
| `runts`, `held_states` | 0, 1 | 0, 1 | 0, 1 |

These runs used the parameter files then committed, where that ring ran near 480 MHz. At ss the stop at phase 6 of 8 leaves one extra pulse of 224 ps on ck_e2 about 0.9 ns after clk_div's last falling edge, a glitch that no word samples (`ring_stop_glitch`). Note that every clock rises when en_clk falls, so the retimers are clocked once more after the word domain has frozen.

## Open items

- ib, vcp, xl and vcn settle with 2.7 ns to 3.0 ns at ss, and core_c with 2.9 ns at ff_high_rc, a little above the 2.5 ns that the warm-up budget gives each pole. The DAC current is still within 7 ppm of the settled deck at the wake step at every locked corner.
- A major carry switches all five lower cells at once, and their cascode gates pull vcn down by about 0.2 V. With the ring held at tt, a step from code 255 to 256 leaves the DAC current about 1% low 4 ns to 6 ns after the step and within 0.01% after 18 ns, so the carry steps read 8 ns after a step are backwards while the DC carries are forward (`dco_budget`). With 40 units instead of 16 in XMvcna the current 8 ns after the step at ss was 0.70% low instead of 1.07%, a variant not run through the benches.
- XCkick was sized at ss and tt, and iout still overshoots its held level by 0.2 V to 0.3 V just after en.
- The start slope stays under 2 ps/°C only because the ring's share of the start latency falls with temperature. No mismatch run was made on the DCO path.
- Nothing sets the ring's stop latch at power-up (`stop_latch_power_up`). A wake from the released latch runs the ring for about a cycle at en and shifted the warm-up at ss from 19.45 ns to 18.70 ns.
- clkbuf is over its 0.8 mW budget by 0.17 mW.
