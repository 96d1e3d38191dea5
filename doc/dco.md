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

The sign-off figures come from the CI run of commit 13b039a, on the DCO path deck described under Benches.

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

The start path blocks were characterised by block testbenches that are not part of the repository, with the lane's corner headers. No mismatch run was made for either block.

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
| `signoff sim benches/dco_table.toml dco_records --corner tt` | The model's DCO records at band 7, code 512 |

The crossed corners are run by `benches/crossed_corners.py` (see Crossed corners).

## Bias

The core is a PTAT cell. XM2 (eight units) and XM1 (one unit) run in weak inversion and put their Vgs difference, about 89 mV at tt, across XRref (about 23 kΩ), which sets about 3.9 µA in each branch. Because only 89 mV sits across XRref, DIBL on XM2 moves the current strongly, so XM2 is 4 µm long and held by the cascode XM2c. Its gate vcas comes from its own resistor and two diodes. Note that vcas must not be derived from the core, because that gives the core a second operating point at a few hundred nA. XMst1 to XMst3 pull core_p down only while core_c is near ground, which starts the core from its zero state.

A third mirror, XMP3, feeds two stacked diodes (XMc1, XMc2) that make core_c, the gate line of the output cascodes and of the Vgs/R devices XMdct and XMxct. XMP3 and each diode are three units, so the line carries the full core current at the density of one unit.

| Output | Made of | tt | ss | ff | In SLEEP |
|---|---|---|---|---|---|
| ib_dac (sink) | PTAT part XMdac under XMdacc, plus XMdct over XRdac (about Vgs/R) | 7.3 µA | 6.3 µA | 8.3 µA | on |
| ib_ctle (source) | 20 units from pgate through XMs1 | 50 µA | 46 µA | 64 µA | off |
| ib_det (source) | 20 units from pgate through XMs2 | 50 µA | 46 µA | 64 µA | off |

The Vgs/R part falls with temperature and the PTAT part rises, and the mix makes ib_dac fall by about 800 ppm/°C at tt (−790 ppm/°C from 15 °C to 35 °C, bias alone). The ring rises by about 850 ppm/°C at a fixed current and follows about the 0.72 power of the current, so the mix cancels roughly two thirds of the ring's drift. pgate runs at about 2.5 µA in SLEEP, and it recovers within 5 ns from the kick of the drain switches XMs1 and XMs2 at en.

## Current DAC

ib_dac is drawn from a diode of 34 − band units (19 fixed, plus 1, 2, 4 and 8 units switched in while band0 to band3 are low). One output unit therefore carries ib_dac / (34 − band), and every band scales the fine range with it. The units are 0.42/0.15 µm PMOS. Every unit, in the diode as at the output, sits under the same cascode (0.42/0.5 µm, gate vcp) and the same switch (0.42/0.15 µm) above it, so the ratio holds while vcp settles and an off unit moves by only about 0.25 V when it turns on.

| Cells | Units | Codes | Switched by |
|---|---|---|---|
| base | 252 | code 0 at 84% of the band centre | en |
| seven segments | 12 each | 128 each | code9 to code7, thermometer |
| binary | 6 and 3 | 64 and 32 | code6, code5 |
| lower cells | 1 to 16 code units | 31 in all, subtracted | code4 to code0 low |

The lower five bits come from a sub-reference. Six units feed an NMOS diode of 62 units (xl), and binary NMOS cells of 1 to 16 units copy it. A cell draws its current from ubase, the drain node of the base units, while its bit is low, so iout rises with code. The cells draw from ubase because it moves by only 0.25 V at a wake and because the cells then keep running in SLEEP, which leaves xl unkicked. The feed has a second cascode, so it sees the drain voltage of the output units. The 62 units (rather than 64) centre the carry steps at all three corners.

vcp must track vdd. In SLEEP a small diode (XMvcp) and a sink copied from vcn hold it, and while en is high XMvcpa and XRvcpa hold it with 80 µA, because the cascodes pull vcp down by about 0.2 V when the outputs turn on. vcn sets the lower cells' cascodes from two stacked diodes of 24 units, fed by eight units of ib in SLEEP and sixteen more from XMvcna while en is high. XCkick, a 4 fF MIM capacitor from en to ib, returns the charge that the output units' falling drains pull through their gate overlap at en, so ib moves by about 2 mV instead of 20 mV at ss.

The DC carries come from run dacdc (bias and dco_dac with iout held at 1.11 V, band 7, blocks of commit d8c3627, reltol 1e-5), in units of the mean code step. Every upper carry is also a carry of the lower five bits, so the columns agree. Note that gmin 1e-15, abstol 1e-14 and vntol 1e-9 gave wrong operating points and false carries of up to +36 steps.

| Corner | Mean step | 31 to 32 | 127 to 128 | 511 to 512 |
|---|---|---|---|---|
| tt | 25.4 nA | +0.91 | +0.91 | +0.91 |
| ss | 22.0 nA | +0.93 | +0.93 | +0.93 |
| ff | 29.1 nA | +0.49 | +0.48 | +0.49 |
| ff_high_rc | 21.6 nA | +0.22 | +0.22 | +0.22 |

At band 7 the fine range is −14.6% and +12.6% of the code-512 frequency, because the frequency follows about the 0.72 power of the current, and the largest step is about 0.027% at code 0. The bands lie 2% to 4% apart (full table at tt on the blocks of commit c3b6d4c), so every band overlaps most of its neighbours.

## Ring

Each stage is a pair of inverters with a cross-coupled keeper pair between the two outputs. The PMOS sources sit on iout, which settles where the ring draws exactly the DAC current (1.11 V at 500 MHz, tt). The pull-downs are nfet_01v8_lvt because the gate drive is only about 1.1 V. Stage 3 is crossed back to stage 0 for the loop's inversion.

| Device (every stage, both halves) | W/L (µm) | Reason |
|---|---|---|
| Input PMOS | 2 / 0.15 | sets the delay at the ring current |
| Gating PMOS in series | 4 / 0.15 | keeps the stack fast |
| Input NMOS (lvt) | 1 / 0.15 | drive at a 1.1 V supply |
| Gating NMOS in series (lvt) | 2 / 0.15 | keeps the stack fast |
| Keeper PMOS, NMOS (lvt) | 1 / 0.15, 0.84 / 0.15 | about half the stage strength |
| Force NMOS (lvt) and PMOS | 1.68 / 0.15, 2 / 0.15 | hold stage 0, load dummies elsewhere |
| Pin NMOS and PMOS | 0.42 / 0.15 | fix the inner stack nodes of stage 0 while held, load dummies elsewhere |

Stages 1 to 3 carry the same gating, force and pin devices as stage 0, tied off, so every ring node sees the same load. The phases map onto the ring nodes as p0 = a0, p1 = b1, p2 = a2, p3 = b3, and p(k+4) is the other half of the same stage.

Each stage pair drives a level shifter, an inverter on each side, a weak cross-coupled inverter pair (0.42/0.5 µm) that pulls the two crossings together, and an output inverter. The shifter has 1 µm NMOS pull-downs and 0.42/0.15 µm cross-coupled PMOS, each in series with a 0.42/0.15 µm PMOS next to vdd that the opposite input gates. Every phase carries one tap inverter, so p1 and p7, which feed the stop logic, see the same load as the others. The shifter takes about 460 ps from the ring node to p0, which is most of the start latency and of its temperature slope.

In SLEEP every ring node sits at ground, where both latch nodes of each shifter would float high and draw about 20 µA a stage. A detector (XMSDp, XMSDn) raises sleep while iout is below about 0.6 V, and sleep turns on one minimum-size pull-down per shifter (XMKG0 to XMKG3) into the held ring's state. A dummy of the same size sits on the other side, because any unequal load on these ratioed shifters skews the phases.

In run phase (tt, band 7, code 512, settled) the eight phases are spaced within 0.2 ps of 250 ps, every phase has a duty cycle of 48.65%, and ck_d and ck_e are spaced within 0.7 ps.

## Start and stop

While start is low, hold is high. Stage 0 is then switched off by its series gating devices and forced to a1 = 0 and b1 = 1, and the rest of the ring settles into the matching static state (p0, p5, p6 and p7 low, p1 to p4 high). The inner stack nodes of stage 0 (sa0, sb0, ta0, tb0) are pinned by minimum-size devices on holdg and rung, sa0 and ta0 to vss and sb0 and tb0 to iout, at the levels where the input devices pass no current. A clamp takes the DAC current while the ring is held. It is a 3/0.45 µm PMOS diode in parallel with a 1.2/0.3 µm NMOS diode, behind a 4/0.15 µm NMOS switch on holdg. It gives about 3.3 kΩ at 75 µA and, with the 0.55 pF that the DAC adds to the ring's 0.15 pF, a pole of about 2.2 ns at ss.

The clamp holds iout near its running level (1.097 V held against 1.112 V running at tt, band 7, code 512, settled deck of the sleep bench on commit 180f06f). Its level falls by about 0.3 mV/°C, against about 0.86 mV/°C for the running ring, so the ring's share of the start latency falls with temperature and offsets most of the start-delay line's rise (about 3 ps/°C at ss). The slope run (tt, band 7, code 512, start-delay code 64, a 0.5 V step through 50 Ω and rx_term into the CTLE, 25 °C against 35 °C) splits the start latency of 4377.6 ps as follows. The step is far larger than the first preamble edge after a channel, so the wakedet part is not representative of the lane.

| Part | Latency at 25 °C | Slope |
|---|---|---|
| wakedet | 188 ps | +0.0 ps/°C |
| start_delay | 2179 ps | +2.77 ps/°C |
| ring, start to p0 | 1847 ps | −2.64 ps/°C |
| clkbuf, p0 to ck_d0 | 163 ps | −0.03 ps/°C |
| whole path | 4377.6 ps | +0.11 ps/°C |

When start rises, hold falls through one NOR gate and the buffered holdg and rung release stage 0. The first rising edge of p0 follows after about four stage delays plus the level shifter.

The stop sequence ends every burst. After the word domain has frozen, arm falls, fire clears, and start falls through the start-delay line. hold is then set only while p1 and p7 are both high, where a1 has already fallen and b1 risen, so the ring stops at the next point where a1 would rise and no phase is cut. The window closes well before a0 falls, so the stop cannot race the next a1 edge. en_clk falls one reference cycle (8 ns) after arm and resets clk_div low. Every clk_div pulse must stay whole at any phase of the stop, because a cut pulse could upset the word domain while it updates the held DCO code.

The stop latch has a second, released operating point. Every burst ends with the latch set, so every deck clamps it set for the operating point with `.ic v(xring.hold)={vdd} v(xring.ylatch)=0`.

## Clock buffers

Every path is a NAND2 with en, then two inverters. A path therefore inverts three times, and each output is fed from the opposite phase (ck_d0 from p4, ck_e0 from p5, ck_ret0 from p2, ck_ret1 from p6). Every phase drives two equal NAND gates, real or dummy, and the dummies are tied to en like the real gates, so the ring sees the same load on all eight phases.

| Path | NAND | Inverter 1 | Inverter 2 | Load |
|---|---|---|---|---|
| ck_d, ck_e | 0.84 / 0.84 | 0.5 / 1.0 | 1.6 / 3.2 | 38 fF |
| ck_ret | 0.84 / 0.84 | 0.5 / 1.0 | 1.6 / 3.2 | 35 to 40 fF |

clk_div comes from a transmission-gate master-slave flop clocked by p0 that toggles on its own inverted output. en low resets it, holds every clock output high and stops the clkbuf current. The slicers then sit in their evaluate phase, where a resolved StrongARM draws no current.

## Wake detector

The detector is a continuous-time comparator followed by a set-reset latch. Three resistively loaded NMOS pairs amplify the CTLE outputs. The third stage has a larger load drop, which brings its common mode down to about 1.3 V so that the fourth stage, an NMOS pair with a PMOS mirror load, can swing its output o4 from rail to rail. o4 drives the set stack of the latch gate directly, because each logic stage cost about 35 ps at ss.

The latch computes fire = force + arm · (o4 + fire). A weak keeper (0.42/0.3 µm PMOS) holds fire_b high while the detector waits, so the set stack (3.5/0.15 µm, two high) does not fight a pull-up network. Once fire is latched, switches in the sources of all four tails open, so the comparator draws only leakage and ignores later data. An inverter on fire drives those switches to keep their gate load off fire_b. The input pair is 6/0.15 µm, about 4 fF of CTLE load. ib takes 50 µA into a 4/0.5 µm NMOS diode, and the tails are 4, 4, 4 and 6 copies of it.

| arm | force | Input | fire |
|---|---|---|---|
| low | low | any | low |
| any | high | any | high |
| high | low | inp − inn crosses above zero | rises and stays high until arm falls |
| high | low | idle, at least 50 mV below zero | stays low |

Note that fire rises at once if inp − inn is already positive when arm rises. The line idles at a steady 0, so this does not happen in normal operation.

In run wd_cases the input comes from a PWL source with 60 ps edges behind 700 Ω a side, with 68 fF of slicer inputs and wire on each input, and the latency runs from the zero crossing at the pins to fire at vdd/2. The first real edge peaks at 30 to 45 mV on the long channel, and over that range the latency changes by 11 ps at tt, 15 ps at ss and 8 ps at ff, within the 15 ps budget for the spread. In the same run fire stays below 11 mV for 7 ns of a steady −50 mV input with arm high, and arm falling clears fire within 0.55 ns. The comparator current settles within 0.2% 10 ns after the bias is enabled at ss (run wd_turnon), and it is 0.70, 0.57 and 0.90 mA at tt, ss and ff while the detector waits.

The latency exceeds 250 ps at ss for steps of 20 mV and less, because the preamplifier needs about 70 ps to carry the crossing to its third stage. start_cal relies on the latency that the lane characterisation measures on the real preamble. The input offset was not simulated, and it must stay well inside the 50 mV idle margin and the 30 mV first-edge peak.

## Start-delay line

The line is a chain of eight delay stages between an input NAND, gated by en, and an output driver. In each stage a driver inverter (1.4/0.15 NMOS, 2.8/0.15 PMOS) charges a loaded node x, and a light inverter passes the edge on. A rising in makes every x node fall, so only the NMOS of each driver times the delay.

Each x node carries a fixed load of 6 units and a set of switched units, each a 0.84/0.15 PMOS switch in series with a 1 × 1 µm NMOS gate capacitor. The MOS gate tracks the driver's oxide, so the step varies less across corners than with MIM units, which vary by 1.37 to 1.75 times between ss and ff in the PDK. The ss to ff step ratio must stay under 2.5 to meet both the step and the span limit. code6 to code4 select seven thermometer segments on stages 1 to 7, and code3 to code0 switch 8, 4, 2 and 1 units on stage 8. A segment holds 15.5 units rather than 16, because a loaded stage also slows the next one. Every select is driven by the same inverter (1/0.15 NMOS), so the segment weights agree. The line is static CMOS, and a falling in propagates to out, so the stop sequence can close the start gate.

In run sd_codes the inputs come through kit buffers and out carries 17 fF for the ring and its wire. Run sd_sweep_ss steps through all 128 codes at ss, where the delay is monotonic and the step lies between 12.4 and 16.1 ps. At ff the step lies between 7.2 and 9.7 ps over codes 0 to 17 and at every segment boundary (run sd_bounds_ff). With a dco_ring instance as the load (run sd_ring) the delay falls by 5 to 7 ps and the span does not change.

The span at ff is 1118 ps against the 1 ns limit, and the largest step at ss is 16.1 ps against 20 ps. Mismatch between the stage drivers can move a segment weight by an estimated 1 to 2% (2 to 3 ps at ff). Monotonicity under mismatch rests on the 8 ps boundary step at ff and has not been simulated.

## SLEEP and wake

In SLEEP only the bias core and the DAC's diode line (7.3 µA at tt), lower reference (1.7 µA), vcn branch (2.2 µA) and vcp branch (about 1 µA) stay on. The warm-up budget of 24 ns for 75 ppm gives each pole about 2.5 ns. The time constants below were fitted to the decay of each node from 12 ns to 22 ns in a copy of the sleep bench's wake deck (band 7, code 512, blocks of commit d8c3627) that keeps arm low until 50 ns. The fits, like the DC carry run and the code step under Open items, are design checks made with scratch scripts outside the benches, and no project measurement or test covers them.

| Node | Driver while active | ss | ff_high_rc |
|---|---|---|---|
| ib (diode line) | 27 diode units against about 400 unit gates | 3.0 ns | 2.1 ns |
| vcp | XMvcpa at 80 µA | 2.8 ns | 2.1 ns |
| iout (node) | the clamp, then the ring | 2.2 ns | 2.1 ns |
| xl | 62 diode units against 93 unit gates | 2.7 ns | 2.2 ns |
| vcn | 24 units into two diodes of 24 units | 2.8 ns | 2.3 ns |
| core_c (bias) | the full core current into two diodes of three units | 2.5 ns | 2.9 ns |
| DAC output current | all of the above | 2.2 ns | 2.1 ns |

A faster core_c or xl needs more current in SLEEP, where the power is already close to its 50 µW budget at tt.

| Corner | SLEEP, every enable low | bias, active | dco_dac and dco_ring, running |
|---|---|---|---|
| tt | 48.6 µW | 0.200 mW (110.9 µA) | 0.299 mW (166.1 µA) |
| ss | 45.2 µW at 1.71 V | 0.179 mW | 0.262 mW |
| ff | 59.3 µW at 1.89 V | 0.267 mW | 0.353 mW |

The SLEEP column comes from the sleep bench on the blocks of commit d8c3627. The active columns were measured before core_c and vcn got their added currents, which from the unit ratios add about 2.6 µA to bias and 4.3 µA to dco_dac at tt.

## Benches

### DCO path deck

`benches/dco_path.py` writes the deck that the dco, sleep and ring_stop benches, `make dco_table` and the characterisation's DCO records share. It holds bias, ctle, wakedet, start_delay, dco_dac, dco_ring and clkbuf as the top connects them, on one analog supply. The CTLE loads ib_ctle, with its inputs at the transmitter's idle common mode. The wakedet inputs get a differential step from −60 mV to +40 mV in 100 ps behind 500 Ω a side. Each ck_d and ck_e output carries 28 fF and ck_ret0, ck_ret1 and clk_div 110 fF each, and the top's wire capacitors are in place. A logic input that changes within a run comes from a sky130_fd_sc_hd__buf_2, and a held one from a sky130_fd_sc_hd__conb_1 tie cell. The DAC output current is recorded by `.probe` on the iout pin of dco_dac.

Every deck that times the ring integrates trapezoidally at a 10 ps largest step (see Lane bench, Ring timing). A start begins from an operating point with the bias and CTLE enabled, en_clk and arm low and the stop latch clamped set. en_clk rises at 1 ns, arm at 2 ns and the wake step at 4 ns, with sd_code 64. The start latency runs from the upward zero crossing of the wakedet input to the first rising edge of ck_d0.

### dco bench

The dco bench runs only what its rows read, in two decks.

1. `dco_temp`, 10 °C from the corner toward the middle of the range (35 °C at tt, 95 °C at ss, 10 °C at ff, set with `option temp=...`), starts the ring at band 7, code 512 and reads band 7's held DAC current. A second transient at the corner temperature starts band 0 at code 0.
2. `dco_slopes` at the corner temperature starts the ring at code 512 of the band nearest 500 MHz (the best band), then repeats the start 10 °C away and with the analog rail 10 mV higher (`alter vdd_a dc = ...`), each from its own operating point, to 28 ns.

The current of band b is band 7's held current times 27 / (34 − b), which DC sweeps of all sixteen bands confirmed within 0.13% (tree 4377ba7). The band 7 frequency is scaled by that current to the power 0.75, and the two bands nearest 500 MHz are measured. The supply and temperature figures compare the four cycles of ck_d0 after 16 ns of each start. The first four cycles after a start are 2.6%, 0.7%, 0.17% and 0.07% long at tt, and later periods are within 120 ppm of the settled one with the error alternating in sign, so an even number of cycles is taken. With both starts held for 110 ns at tt these cycles give the settled figure to about 2%.

| Figure | Meaning |
|---|---|
| `bands_holding_500mhz` | Bands with f(code 0) ≤ 500 MHz ≤ f(code 1023) |
| `f_bB_cC_mhz`, `step_bB_cC_ppm` | Frequency at band B, code C, and f(C)/f(C − 1) − 1 across a carry of the best band |
| `band0_code0_mhz`, `band0_oscillates` | Band 0 at code 0 from a start, oscillating when ck_d0 rises at least three times from 16 to 30 ns |
| `supply_ppm_per_mv` | Magnitude of the settled frequency change per mV between the two starts (row dco_supply) |
| `temp_ppm_per_c` | Signed frequency change per °C over 10 °C |
| `start_latency_ns` | Start latency at code 512 of the best band |
| `start_slope_ps_per_c` | Magnitude of the start latency change per °C over 10 °C |

The log gives every window with its edge count and its drift. `make dco_carries` also measures a supply step within one run, which reads 280 to 460 ppm/mV and is not a settled figure, because the period then relaxes for tens of nanoseconds.

### sleep bench

The sleep bench first simulates the whole receiver (spice/rudi_rx.sp) for 2 ns with every enable low, the codes held by tie cells (CTLE code 11, band 7, code 512, sd_code 64, trims 0) and the transmitter at a steady 0. The slicers see equal inputs with their clocks high, so the operating point would put every latch on its balanced state, which draws about 1.3 mW more at tt. The deck therefore holds each latch resolved with `.ic` and lets it go at the start of the run. `power_mw` averages the seven block supplies over the second nanosecond.

It then runs two starts on the DCO path deck. The settled deck has bias and CTLE enabled in its operating point and runs 54 ns past the wake step. The wake deck starts with every enable low. en_bias, en_ctle and en_clk rise at 2 ns, as the logic raises them on entering WARMUP, arm rises at the end of the default 24 ns warm-up, and the wake step arrives 2 ns later. The warm-up is read on a Gear deck of its own, because trapezoidal integration at 10 ps leaves the DAC current's slow tail about 150 ppm off (see Lane bench, Ring timing).

| Figure | Meaning |
|---|---|
| `power_mw` | Receiver power in SLEEP |
| `warmup_ns` | Time from en_bias until the DAC output current stays within 75 ppm of the settled deck's held value (averaged from 0.5 to 4 ns). Only samples up to the wake step count. When the current is still outside the band there, the figure is the whole 26 ns, a lower bound, and `warmup_settled` is 0. |
| `wake_freq_error_ppm` | Magnitude of the frequency error over the first 20 cycles after the wake step, against the settled deck |
| `wake_start_error_ps` | Magnitude of the start latency difference against the settled deck |
| `wake_latency_ns` | Start latency from SLEEP |

When the ring gives no clock after the wake step (`wake_ring_started` 0), the two error rows fail as unmeasured.

### Records for the model

`model_records(band, code, table_bands, extra_bands)` in benches/dco_path.py returns the `dco`, `dco_supply_ppm_per_mv`, `dco_temp_ppm_per_c` and `start_slope_ps_per_c` records of the parameter file from one deck with three transients. The first starts the ring at the given band and code and measures the settled frequency from 36 to 41 ns on the four data clocks, which lies within 50 ppm of the frequency 100 ns after the start at tt, ss and ff. It then steps through codes 0, 512 and 1023 of the table bands, 12 ns after a band change and 4 ns after a code change. These points can be about 1% off, which is enough to choose a band and a code, and the lane benches measure the trained code again. The other two transients repeat the start 10 °C away and 10 mV higher.

### DCO table

`make dco_table` steps one run a corner through codes 0, 256, 512, 768 and 1023 of every band, good to about 0.1%. It was last run to its end at tt only, on the blocks of commit c3b6d4c before the ring's redesign (1407 s of ngspice CPU time).

### ring_stop bench

`ring_stop` (`benches/ring_stop.py`) has no row and runs outside CI. Each corner takes the band and code of the first DCO record of `model/params/CORNER.txt` and runs eight decks. Every deck starts the ring through the wakedet input at 4 ns, drops arm 12 ns later plus one eighth of a ring period more in each deck, and drops en_clk 8 ns after arm. `rudi_measure pulse-widths` takes every complete pulse of ck_d0 to ck_d3, ck_e0 to ck_e3, ck_ret0, ck_ret1, clk_div and p0 after the wake edge.

| Figure | Meaning | The bench fails when |
|---|---|---|
| `narrowest_clk_div_pulse_ps` | Narrowest high or low pulse of clk_div over the eight stops | |
| `clk_div_pulse_ratio` | Narrowest clk_div pulse against the median of its own level | below 0.9 |
| `narrowest_clock_pulse_ratio` | The same for the slicer and retimer clocks, reported only | |
| `runts` | Runts on every clock over the eight stops | above 0 |
| `held_states` | Distinct levels of p0 after the stops | other than 1 |

The bench also fails when p0 still moves in the last 4 ns before en_clk falls. The slicer and retimer clocks are not judged, because a short pulse after clk_div has stopped reaches no word. The runs below are `signoff sim signoff/rudi.toml ring_stop --corner C --out build/ring_stop/C` on the tree of commit 9e8e768, with the parameter files then committed (code 512 of band 7 at tt, band 11 at ss and band 1 at ff), where that ring ran near 480 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| `narrowest_clk_div_pulse_ps` | 2072.9 | 2028.2 | 2096.1 |
| `clk_div_pulse_ratio` | 0.981 | 0.989 | 0.985 |
| `narrowest_clock_pulse_ratio` | 0.990 | 0.204 | 0.989 |
| `runts`, `held_states` | 0, 1 | 0, 1 | 0, 1 |

clk_div is never cut, the ring always halts in the same state, and no clock shows a runt. At ss the stop at phase 6 of 8 leaves one extra pulse of 224 ps on ck_e2, about 0.9 ns after clk_div's last falling edge. No word samples it, but it is a glitch on an edge slicer clock and stands in `signoff/pending`. Note that every clock rises when en_clk falls, because clkbuf holds its outputs high while en is low, so the retimers are clocked once more after the word domain has frozen.

## Open items

- ib, vcp, xl and vcn settle with 2.7 ns to 3.0 ns at ss, and core_c with 2.9 ns at ff_high_rc, a little above the 2.5 ns that the warm-up budget gives each pole. The DAC current is still within 7 ppm of the settled deck at the wake step at every locked corner.
- A major carry switches all five lower cells at once, and their cascode gates pull vcn down by about 0.2 V. With the ring held at tt, a step from code 255 to 256 leaves the DAC current about 1% low 4 ns to 6 ns after the step and within 0.01% after 18 ns, so the carry steps read 8 ns after a step are backwards while the DC carries are forward. With 40 units instead of 16 in XMvcna the current 8 ns after the step at ss was 0.70% low instead of 1.07%, a variant not run through the benches.
- XCkick was sized at ss and tt and tracks the overlap charge only as well as a MIM capacitor tracks a gate overlap. iout still overshoots its held level by 0.2 V to 0.3 V just after en.
- The start slope stays under 2 ps/°C only because the ring's share of the start latency falls with temperature while the start-delay line's rises.
- The full band table has not been run on the present ring, and no mismatch run was made on the DCO path.
- Nothing sets the ring's stop latch at power-up. A wake from the released latch runs the ring for about a cycle at en and shifted the warm-up at ss from 19.45 ns to 18.70 ns, though the rows were met in that run.
- clkbuf is over its 0.8 mW budget by 0.17 mW.
