# DCO, start gate and clock buffers

The clock of the lane comes from four blocks. bias keeps a small PTAT and Vgs/R reference running at all times and sinks the DAC reference current, ib_dac, from dco_dac. dco_dac turns that reference into the ring current set by band and code. dco_ring is a current-fed ring of four pseudo-differential stages that runs at 500 MHz and gives eight phases 250 ps apart, restored to full swing inside the block. clkbuf buffers the phases to the slicer and retimer clock pins and divides p0 by two for clk_div.

Every figure in this note comes from the schematic, simulated with junction areas and estimated wire loads. The DCO-path testbench holds bias, ctle and wakedet as the real blocks (the CTLE at code 8 on an idle line through rx_term and 50 Ω, wakedet on the CTLE outputs), dco_dac, dco_ring and clkbuf. It drives en and start through sky130_fd_sc_hd__buf_2 cells and ties band and code through sky130_fd_sc_hd__conb_1. Each ck_d and ck_e output carries 28 fF for a slicer clock pin and its wire, and ck_ret0, ck_ret1 and clk_div carry 110 fF each for two retimers and their wire, as in the lane's DCO deck. The settled deck raises en in the operating point. The wake deck starts with every enable low, raises en at 2 ns and start at 26 ns, which is the default warm-up of 24 ns. Both decks use ngspice with reltol = 1e-4 and a 4 ps maximum step.

## Bias

The bias block keeps a small reference core running in SLEEP and switches only its two 50 µA outputs with en. Nothing switches on a node of the core, so the core is never kicked and has nothing to settle at a wake.

The core is a PTAT cell. XM2 (eight units) and XM1 (one unit) run in weak inversion and put their Vgs difference, about 89 mV at tt, across XRref (about 23 kΩ), which sets about 3.9 µA in each branch. Because only 89 mV sits across XRref, any change of the drain voltage of XM2 through DIBL moves the current strongly. XM2 is therefore long (L = 4 µm) and held by the cascode XM2c, whose gate vcas comes from its own resistor and two diodes. vcas must not be derived from the core, because that gives the core a second operating point at a few hundred nA. XMst1 to XMst3 pull core_p down only while core_c is near ground, which starts the core from its zero state.

A third mirror, XMP3, feeds two stacked diodes (XMc1, XMc2) that make core_c, the gate line of the output cascodes and of the Vgs/R devices XMdct and XMxct. XMP3 and each diode are three units, so the line carries the full core current (about 3.9 µA at tt) at the density of one unit. The level is that of a single unit, and the time constant falls to about half (see SLEEP state and wake), not a third, because the 4 µm long gates of XMdct and XMxct make up much of the load.

| Output | Made of | tt | ss | ff | In SLEEP |
|---|---|---|---|---|---|
| ib_dac (sink) | PTAT part XMdac under XMdacc, plus XMdct over XRdac, about Vgs/R | 7.3 µA | 6.3 µA | 8.3 µA | on |
| ib_ctle (source) | 20 units from pgate through XMs1 | 50 µA | 46 µA | 64 µA | off |
| ib_det (source) | 20 units from pgate through XMs2 | 50 µA | 46 µA | 64 µA | off |

The Vgs/R part falls with temperature and the PTAT part rises. Mixed as above, ib_dac falls by about 800 ppm/°C at tt. The ring rises by about 850 ppm/°C at a fixed current and follows about the 0.72 power of the current, so the mix cancels roughly two thirds of the ring's drift. pgate is fed by the same mix, so the CTLE and wakedet currents keep roughly the corner spread of the earlier resistor bias.

pgate runs in SLEEP at about 2.5 µA. The outputs use short units (L = 0.15 µm) so that the line is fast, and en closes the drain switches XMs1 and XMs2. Their drains fall by about 1 V when they close, which kicks pgate, and the line recovers within 5 ns.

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
| Pin NMOS and PMOS | 0.42 / 0.15 | fix the inner stack nodes of stage 0 while held, load dummies elsewhere |

Stages 1 to 3 carry the same gating and force devices as stage 0, tied on or off, so every ring node sees the same load. The phases map onto the ring nodes as follows: p0 = a0, p1 = b1, p2 = a2, p3 = b3, and p(k+4) is the other half of the same stage.

The outputs are restored to full swing inside dco_ring, so p0 to p7 are rail-to-rail logic. Each stage pair drives a level shifter (1 µm NMOS pull-downs, 0.42/0.15 µm cross-coupled PMOS, each in series with a 0.42/0.15 µm PMOS gated by the input that pulls the same node down), an inverter on each side, a weak cross-coupled inverter pair (0.42/0.5 µm) that pulls the two crossings together, and an output inverter. Every phase also carries one tap inverter, so p1 and p7, which feed the stop logic, see the same load as the others.

The series PMOS weakens each pull-up while its node is being pulled down. It sits next to vdd, so the node between the two PMOS stays near vdd while the ring is held. At ff and 105 °C the ring swings only about 0.82 V at band 0, code 0, and a 1 µm NMOS with that gate drive cannot overcome a 0.42/0.15 µm PMOS with the full supply on its gate. The gated pull-up adds one small PMOS gate to every ring node, which lowers the frequency at a given current by about 4% at tt. The duty cycle of the clock outputs is 51.6% at tt (ring with an ideal 80 µA feed and the real clkbuf, schematic), and the phases are spaced within 1.5 ps of 250 ps.

In SLEEP iout is off and every ring node sits at ground. Both inputs of each level shifter are then low, and both latch nodes would float high, where the weak cross pair fights its inverters for about 20 µA a stage. A small detector (XMSDp, XMSDn) raises sleep while iout is below about 0.6 V, and sleep turns on one minimum-size pull-down per shifter (XMKG0 to XMKG3). Each pulls the shifter into the state that the held ring gives, so no phase moves when iout comes up in the warm-up. A dummy of the same size sits on the other side of every shifter, because the shifters are ratioed and any unequal load on their two nodes skews the phases. Neither has a series device, so no node of the shifters floats while the ring is held.

## Start and stop

While start is low, hold is high. Stage 0 is then switched off by its series gating devices, and its outputs are forced to a1 = 0 and b1 = 1. The rest of the ring settles into the matching static state (p0, p5, p6 and p7 low, p1 to p4 high), and the ring draws no current of its own.

A clamp takes the DAC current while the ring is held. It is a 3/0.45 µm PMOS diode in parallel with a 1.2/0.3 µm NMOS diode, behind a 4/0.15 µm NMOS switch on holdg. Its resistance sets the pole of iout during the warm-up, where the DAC's output side adds about 0.55 pF to the ring's 0.15 pF. The pair gives about 3.3 kΩ at 75 µA and a time constant of about 2.2 ns at ss (ring with an ideal feed and 0.55 pF in place of the DAC). Its level falls by about 0.3 mV/°C, against about 0.86 mV/°C for the running ring. The difference makes the ring's share of the start latency fall with temperature, which offsets most of the rising delay of the start delay line (about 3 ps/°C at ss).

The table gives the held level just before start and the mean running level 26 to 56 ns after start, at band 7, code 512, from the settled deck of the sleep testbench (schematic, commit 180f06f). The two crossings come from the ring alone with an ideal 75 µA feed and 0.55 pF in place of the DAC.

| Corner | DAC current | Held iout | Running iout |
|---|---|---|---|
| tt | 80.6 µA | 1.097 V | 1.112 V |
| ss | 69.9 µA | 1.085 V | 1.079 V |
| ff | 92.2 µA | 1.093 V | 1.093 V |
| ss, 1.71 V, 0 °C | 75 µA | 1.120 V | 1.196 V |
| ff, 1.71 V, 105 °C | 75 µA | 1.027 V | 0.939 V |

While the ring is held, the inner stack nodes of stage 0 (sa0, sb0, ta0 and tb0) are pinned by minimum-size devices on holdg and rung, sa0 and ta0 to vss and sb0 and tb0 to iout. These are the levels at which the input devices pass no current, so the held ring still draws nothing of its own. Without the pins the nodes floated, and after a wake from SLEEP they held other charges than in the operating point. Stages 1 to 3 carry the same devices, switched off, as load dummies.

When start rises, hold falls through one NOR gate and the buffered holdg and rung release stage 0. The first rising edge of p0 follows after about four stage delays plus the level shifter.

When start falls, hold is set only while p1 and p7 are both high. In that window a1 has already fallen and b1 has already risen, so forcing them changes nothing, and the ring stops at the next point where a1 would rise. No phase is cut to a runt pulse. The window is closed again well before a0 falls, so the stop cannot race the next a1 edge. The stop testbench that drops start at four phases was run on the earlier DAC and is summarised under Results.

## Current DAC

dco_dac turns ib_dac into the ring current. ib_dac and the whole input side stay on in SLEEP, and en switches only the output cells. Every output unit then copies a gate line that has been settled for as long as the lane has slept.

### Input diode and band

ib_dac is drawn from a diode of 34 − band units (19 fixed, plus 1, 2, 4 and 8 units switched in while band0 to band3 are low). One output unit therefore carries ib_dac / (34 − band), and every band scales the fine range with it. The units are 0.42/0.15 µm PMOS. Short units keep the gate line fast, and cascodes give the output resistance.

Each unit, in the diode as at the output, sits under the same cascode (0.42/0.5 µm, gate vcp) and the same switch (0.42/0.15 µm). The diode units therefore see the same drain voltage as the output units whatever vcp does, and the ratio holds while vcp settles. The switch sits above the cascode. An off unit then rests with its drain and the cascode's source at vdd and moves by only about 0.25 V when it turns on.

### Fine code

| Cells | Units | Codes | Switched by |
|---|---|---|---|
| base | 252 | code 0 at 84% of the band centre | en |
| seven segments | 12 each | 128 each | code9..code7, thermometer |
| binary | 6 and 3 | 64 and 32 | code6, code5 |
| lower cells | 1 to 16 code units | 31 in all, subtracted | code4..code0 low |

The lower five bits come from a sub-reference. Six units feed an NMOS diode of 62 units (xl), and binary NMOS cells of 1 to 16 units copy it. A cell draws its current from ubase, the drain node of the base units, while its bit is low, so iout rises with code. The cells draw from ubase rather than iout because ubase moves by only 0.25 V at a wake, and because the cells then keep running in SLEEP on their few nA, which leaves xl unkicked. The feed has a second cascode, so it sees the drain voltage of the output units and not that of xl. The 62 diode units (rather than 64) centre the carry steps at all three corners. The diode has no cascode of its own. One gated from vcn would sit in triode, because xl lies far below vcn less a threshold, so it would only add its gate capacitance between vcn and xl.

### Cascode bias

vcp sets the cascode gates and must track vdd, so that the units' drain voltage does not. In SLEEP a small diode (XMvcp) and a sink copied from vcn hold it. While en is high, XMvcpa and XRvcpa hold it with 80 µA, because the cascodes pull vcp down by about 0.2 V when the outputs turn on and a weak vcp took 500 ns to recover. vcn sets the lower cells' cascodes from two stacked diodes of 24 units. Eight units of ib feed them in SLEEP, and XMvcna adds sixteen while en is high, so the line is fast while active and sits at the same level as with eight units into eight diodes. In SLEEP it rests about 0.1 V lower.

### SLEEP state and wake

| Stays on in SLEEP | Current at tt |
|---|---|
| diode line (ib_dac) | 7.3 µA |
| lower reference and feed | 1.7 µA |
| vcn branch | 2.2 µA |
| vcp branch | about 1 µA |

When en rises, the output units turn on and their drains fall by about 0.3 V. Through the gate overlap of about 300 units this pulls ib down by about 20 mV at ss, and the units then carry up to three times their current until the diode line recovers. XCkick, a 4 fF MIM capacitor from en to ib, puts the same charge back, so ib moves by only about 2 mV.

The time constants below were fitted to the decay of each node from 12 ns to 22 ns, in a copy of the sleep testbench's wake deck (band 7, code 512, blocks of commit d8c3627, schematic) that keeps arm low until 50 ns and writes the internal nodes. ss is the slowest of the three locked corners, and ff at 1.89 V and 0 °C with high R and C (ff_high_rc) is the crossing where the warm-up once missed 24 ns. The fits, like the DC carry runs and the code step below, are design checks made with scratch scripts outside the benches, and no project measurement or test covers them.

| Node | Driver while active | ss | ff_high_rc |
|---|---|---|---|
| ib (diode line) | 27 diode units against about 400 unit gates | 3.0 ns | 2.1 ns |
| vcp | XMvcpa at 80 µA | 2.8 ns | 2.1 ns |
| iout (node) | the clamp, then the ring | 2.2 ns | 2.1 ns |
| xl | 62 diode units against 93 unit gates | 2.7 ns | 2.2 ns |
| vcn | 24 units into two diodes of 24 units | 2.8 ns | 2.3 ns |
| core_c (bias) | the full core current into two diodes of three units | 2.5 ns | 2.9 ns |
| DAC output current | all of the above | 2.2 ns | 2.1 ns |

On the blocks of commit 12b38a8 the same fit gave xl about 8 ns and vcn about 6 ns at ff_high_rc. With the cascode removed but before the new currents, core_c gave 5.3 ns there and vcn 5.5 ns at ss. At ss, ib, vcp, xl and vcn still decay with 2.7 ns to 3.0 ns, and core_c does so at ff_high_rc, a little above the 2.5 ns budget, while the DAC output current itself decays with 2.2 ns and 2.1 ns. At ss ib and vcp follow vcn (ib through the drains of XMvcna, vcp through XMvcps), and 20 ns after en ib is 1.0 µV and vcp 2.4 µV from their settled levels. A faster core_c or xl needs more current in SLEEP, because both lines stay on there, and the receiver's SLEEP power is already close to the 50 µW budget at tt (see Power).

## Clock buffers

Every path is a NAND2 with en, then two inverters. A path therefore inverts three times, and each output is fed from the opposite phase (ck_d0 from p4, ck_e0 from p5, ck_ret0 from p2, ck_ret1 from p6). Every phase drives two equal NAND gates, real or dummy, so the ring sees the same load on all eight phases.

| Path | NAND | Inverter 1 | Inverter 2 | Load |
|---|---|---|---|---|
| ck_d, ck_e | 0.84 / 0.84 | 0.5 / 1.0 | 1.6 / 3.2 | 38 fF |
| ck_ret | 0.84 / 0.84 | 0.5 / 1.0 | 1.6 / 3.2 | 35 to 40 fF |

clk_div comes from a transmission-gate master-slave flop clocked by p0, with its data taken from its own inverted output. en low resets the flop (clk_div low), holds every NAND output high and therefore, after the two inverters, every clock output high, and stops the clkbuf current apart from leakage. The slicers then sit in their evaluate phase, where a resolved StrongARM draws no current. When en rises, the clocks take the levels of the held ring (ck_d0 and ck_d3 fall, ck_d1 and ck_d2 stay high in the lane run from SLEEP at tt), and the first rising edge of a data clock comes from the ring after start. After en rises, the first rising edge of p0 raises clk_div.

## Results

The tables below come from the DCO-path testbench described above (schematic). Each figure names its corner and settings. The sleep budget of 50 µW applies at tt.

### Wake from SLEEP

The figures below come from `signoff sim signoff/rudi.toml sleep --corner C` and `signoff sim signoff/rudi.toml dco --corner C` on the blocks of commit d8c3627 (schematic). The iout error is the DAC output current at the wake step against the settled deck, as the sleep bench logs it.

| sleep figure | tt | ss | ff |
|---|---|---|---|
| warmup_ns | 15.68 | 19.83 | 13.15 |
| iout error at the wake step | 0 ppm | +6 ppm | 0 ppm |
| wake_freq_error_ppm | 28.6 | 0.1 | 8.2 |
| wake_start_error_ps | 2.11 | 0.01 | 0.00 |
| wake_latency_ns | 4.3305 | 5.3720 | 3.5457 |
| power_mw | 0.0486 | 0.0452 | 0.0593 |
| ngspice CPU time (s) | 263 | 256 | 340 |

| dco figure | tt | ss | ff |
|---|---|---|---|
| Bands holding 500 MHz | 9, 8 | 12, 13 | 3, 2 |
| First band, code 0 / 1023 (MHz) | 440.62 / 568.12 | 435.52 / 551.81 | 431.73 / 561.85 |
| Step into code 256, 768 and 512 (ppm) | −2219, −2215, −2273 | −3072, −3573, −3380 | −1546, −1909, −1584 |
| Band 0, code 0, after a start | 344.60 MHz | 316.41 MHz | 400.90 MHz |
| supply_ppm_per_mv | 5.95 | 10.22 | 8.23 |
| temp_ppm_per_c | +167.19 | +14.89 | +342.65 |
| start_latency_ns | 4.2404 | 5.1651 | 3.6958 |
| start_slope_ps_per_c | 0.627 | 1.560 | 1.339 |
| ngspice CPU time (s) | 608 | 515 | 725 |

The DAC current now comes down from its overshoot at en without a dip, and at tt it is within 3 ppm of the settled deck 22 ns after en. At ss the tail follows the iout node and xl (see SLEEP state and wake). The carry steps, read 8 ns after a one-code step, are still backwards. Against the tree of commit 8ebf7d9 (blocks of commit 9e8e768) they are smaller at tt and ff (there −3314 to −2828 and −3552 to −3356 ppm), because vcn recovers faster from the charge that the lower cells' cascode gates take from it, but larger at ss (there −1630 to −2279 ppm), see Open items. The remaining start error at tt follows the start edge. The start delay line's enable rises 2 ns before the wake step after a wake and 3 ns before it in the settled deck, and its output edge is shaped differently in the two decks. Every node of the ring held the same level within 1 mV just before start, and the ring's share, from start at vdd/2 to p0, still differed by 2.6 ps.

| Crossing | warmup_ns | iout error at the wake step | wake_start_error_ps | wake_freq_error_ppm | power_mw |
|---|---|---|---|---|---|
| ss, 1.71 V, 0 °C, high R and C (ss_cold) | 17.23 | +1 ppm | 0.00 | 0.1 | 0.0403 |
| ss, 1.71 V, 105 °C, low R and C (ss_low_rc) | 20.56 | +5 ppm | 0.00 | 0.2 | 0.0617 |
| ff, 1.71 V, 105 °C, low R and C (ff_hot_low) | 19.64 | −5 ppm | 0.14 | 0.4 | 0.1205 |
| ff, 1.89 V, 0 °C, high R and C (ff_high_rc) | 19.70 | −4 ppm | 0.00 | 2.4 | 0.0440 |

The crossings come from `python3 benches/crossed_corners.py sleep --crossing X` and `python3 benches/crossed_corners.py dco --crossing X` on the same blocks. The dco bench gave band 0 at code 0 at 299.91, 399.83 and 312.87 MHz and start slopes of 0.213, 1.681 and 1.354 ps/°C at ss_cold, ss_low_rc and ff_high_rc, and band 0 and the start slope are within one count of the last printed digit of the earlier blocks. It was not run at ff_hot_low, where the blocks of commit 3291fec gave 431.75 MHz and 0.544 ps/°C. At ff_hot_low the DAC current comes down from above, crosses to 1200 ppm below at 14 ns and returns from below.

### Power

| Corner | SLEEP, every enable low | bias, active | dco_dac and dco_ring, running |
|---|---|---|---|
| tt | 48.6 µW | 0.200 mW (110.9 µA) | 0.299 mW (166.1 µA) |
| ss | 45.2 µW at 1.71 V | 0.179 mW | 0.262 mW |
| ff | 59.3 µW at 1.89 V | 0.267 mW | 0.353 mW |

The SLEEP column comes from the sleep testbench on the blocks of commit d8c3627. On the blocks of commit 12b38a8, before core_c carried the full core current, it read 44.2 µW at tt, so the faster lines cost 4.4 µW of the 50 µW budget. The active columns were measured before that change and before the active vcn current. From the unit ratios these add about 2.6 µA to bias and 4.3 µA to dco_dac at tt.

### Supply and temperature

| Figure | Run | Value |
|---|---|---|
| DCO supply sensitivity | settled deck, tt, band 7 code 512, 1.79 V against 1.81 V | 19.8 ppm/mV |
| DCO supply sensitivity | settled deck, ss, band 10 code 512, 1.70 V against 1.72 V | 27.8 ppm/mV |
| DAC output current against supply | DC, bias and dco_dac, iout held at 1.11 V, vdd ±10 mV, tt band 7, ss band 10, ff band 3, code 512 | 28.8, 33.4 and 28.2 ppm/mV |
| Start latency against supply | same runs, tt and ss | −0.19 and −0.38 ps/mV |
| ib_dac against temperature | bias alone, tt, 15 °C against 35 °C | −790 ppm/°C |
| Start path latency, line edge to ck_d0 | run slope, tt, band 7 code 512, start-delay code 64, a 0.5 V step through 50 Ω and rx_term into the CTLE (no channel), 25 °C against 35 °C | +0.11 ps/°C (4377.6 ps at 25 °C) |
| of which wakedet | same runs | +0.0 ps/°C (188 ps) |
| of which start_delay | same runs | +2.77 ps/°C (2179 ps) |
| of which ring, start to p0 | same runs | −2.64 ps/°C (1847 ps) |
| of which clkbuf, p0 to ck_d0 | same runs | −0.03 ps/°C (163 ps) |

The ring's start latency falls with temperature because the reference leaves the DCO slightly faster when hot, and this cancels the start-delay line's rise. The step in this run is far larger than the first preamble edge after a channel, so the wakedet part is not representative of the lane.

### Band and fine range

Run table, tt, band and code stepped in one run after a single start, 12 ns a point, f from ck_d0 after 5 ns (schematic). This run was made with an intermediate ring whose shifters carried unbalanced keepers, and it ran 0.2% fast at band 7 code 512. The code 0 entry of a band follows a band change by only 5 ns and can read up to about 1% off.

| Band | code 0 (MHz) | code 512 (MHz) | code 1023 (MHz) |
|---|---|---|---|
| 0 | 361.9 | 417.8 | 471.3 |
| 1 | 362.9 | 427.5 | 482.0 |
| 2 | 371.6 | 437.9 | 493.8 |
| 3 | 381.4 | 449.8 | 506.8 |
| 4 | 391.4 | 460.8 | 519.3 |
| 5 | 404.5 | 473.6 | 533.5 |
| 6 | 413.2 | 486.3 | 547.6 |
| 7 | 427.1 | 500.4 | 563.3 |
| 8 | 448.5 | 517.5 | 579.4 |
| 9 | 452.3 | 532.4 | 597.2 |
| 10 | 468.2 | 548.6 | 615.4 |
| 11 | 485.1 | 567.2 | 636.0 |
| 12 | 500.5 | 586.3 | 657.1 |
| 13 | 520.8 | 606.8 | 679.6 |
| 14 | 538.2 | 629.7 | 703.3 |
| 15 | 562.1 | 654.4 | 730.5 |

At tt every band oscillates, band 0 at code 0 included (362 MHz). 500 MHz lies inside bands 3 to 12, and adjacent bands overlap by far more than a quarter. At band 7 the fine range is −14.6% and +12.6% of the code-512 frequency, a mean step of 0.027%. The lane's own frequency search at tt chose band 7 code 530 at 499.965 MHz.

At ss and ff only the 500 MHz bands were run as transients (table above). From the DC DAC currents, ib_dac is 0.87 times its tt value at ss and 1.14 times at ff, and the ring needs nearly the same current for 500 MHz at every corner (80 µA at tt, 81 µA at ss, 78 µA at ff, measured with an ideal current). 500 MHz then falls near band 10 at ss and band 3 at ff, and band 0 at code 0 draws 47 µA at ss and 61 µA at ff, above the 40 µA where the level shifters stop at ss.

### Fine DAC carries

Run dacdc, DC, bias and dco_dac with iout held at 1.11 V, band 7, on the blocks of commit d8c3627 (schematic, ngspice reltol 1e-5). The step is given in units of the mean code step of the band. The code pins are driven by DC sources in this run.

| Corner | Mean step | 31 to 32 | 127 to 128 | 511 to 512 |
|---|---|---|---|---|
| tt | 25.4 nA | +0.91 | +0.91 | +0.91 |
| ss | 22.0 nA | +0.93 | +0.93 | +0.93 |
| ff | 29.1 nA | +0.49 | +0.48 | +0.49 |
| ff_high_rc | 21.6 nA | +0.22 | +0.22 | +0.22 |

Before the lower diode lost its cascode the same run gave +0.84, +0.84 and +0.42 at tt, ss and ff and +0.16 at ff_high_rc. The diode's drain now sits 2.7 mV higher, closer to the drains of the cells, so the lower bits are a little smaller. With gmin 1e-15, abstol 1e-14 and vntol 1e-9 the operating points of this run were wrong and gave false carries of up to +36 steps.

Every carry of the upper bits is a carry of the lower five bits as well, so the three columns agree. The largest step in frequency is at code 0, where one code moves the frequency by about 0.027%.

### Clock phases

Run phase, tt, band 7 code 512, settled, after the last ring change: the eight phases are spaced within 0.2 ps of 250 ps, every phase has a duty of 48.65%, and ck_d and ck_e are spaced within 0.7 ps. The stop test that drops start at four phases was run on the earlier DAC (narrowest interval 946 ps against a half period of 1002 ps, no runt pulse, the ring always stops) and has not been repeated.

### Lane

signoff sim signoff/rudi.toml lane_long --corner tt, with these blocks: bits_matched = 88 of 88, first_good_ui = 8, eye 514 mV and 0.92 UI, 3.209 pJ/bit, 159 UI simulated. The sampling phase moved from −0.184 UI at bit 40 to −0.488 UI at bit 127.

## Design failures and fixes

**Reference followed the supply.** The first DAC took its reference from a resistor fed from vdd, so the current followed vdd − Vgs and the DCO moved by 1089 ppm/mV. The reference is now the PTAT and Vgs/R mix of the bias block, sunk through cascodes.

**Slow cascade from SLEEP.** The first DAC scaled its reference through five mirrors of long, weakly biased devices, and two of them had not moved 23 ns after en. The input side of the DAC now stays on in SLEEP, and the only active line, the diode line, is made of short units at about 0.27 µA each.

**Core sensitive to its own drain.** The PTAT core sets only 89 mV across XRref, so the DIBL of XM2, whose drain followed vdd, moved the core by 82 ppm/mV. XM2 is now 4 µm long and cascoded.

**Second operating point of the core.** A cascode gate taken from the core's own stack let the core rest at about 0.4 µA, where the cascode starved XM2. vcas now comes from its own resistor and two diodes.

**vcp dragged by the switches.** With the switch between the unit and the cascode, the cascode sources rose by 0.6 V at en and lifted vcp by 0.17 V, which a 0.2 µA sink needed about 1 µs to undo, and the output was 5% low at the end of the warm-up. The switch now sits above the cascode, the diode units carry the same cascode and switch as the output units, and an 80 µA diode holds vcp while en is high.

**Floating cascode gates of the lower cells.** An NMOS pass gate had only 0.55 V of drive to pass vcn, so the lower cascode gates kept whatever a wake left on them and the output ended 120 ppm off the settled deck for good. The pass gates are now PMOS.

**Slow vcn.** The lower cascodes, 2 µm long, loaded vcn with 150 fF on a 0.3 µA branch, a 19 ns time constant that left the output 50 ppm off after the warm-up. The cascodes are 0.5 µm long and the branch runs eight units.

**Lower bits too large.** The feed of the lower reference drained into xl at 0.5 V while the output cells drain into iout at 1.1 V, so through the cascode the feed ran 2 to 4% strong and the carry at code 31 to 32 went backwards at ff. A second cascode holds the feed switch near iout, and the lower diode has 62 units for 64 codes.

**Ring current in SLEEP.** With iout off, both inputs of every level shifter were low and the weak cross pair fought the inverters, 167 µA in all at tt. Keepers that pull one side of each shifter low fixed it, but always-on keepers, or keepers of 0.42/2 µm, loaded one side of these ratioed shifters and skewed the phases by up to 190 ps. The keepers are now minimum size, enabled only while iout is below about 0.6 V, and balanced by dummies.


**Frequency drift after start.** The first build let iout rise to vdd while the ring was held. The DAC output legs then left saturation and pulled the 6.5 pF gate line of the output mirror (pref3) through their gate capacitance. After start the line recovered with a time constant of about 20 ns, so the period grew from 1790 ps to 1940 ps over 50 ns, which also showed up as a false 16 ps skew in the phase spacing. The supply clamp now holds iout near its running level, and the period settles within two cycles (2018 ps, then 2005.7 ps).

**Fine DAC carries.** The lower fine reference ran 11% high, because MPG sits at a much larger drain voltage than its diode MP7 and both work in weak inversion. The code 31 to 32 carry then went backwards. MP7 was made 9 units instead of 8. The 511 to 512 carry was then 2.5 codes wide, because the single wide switch of the large cells had another threshold than the narrow one. Every switch is now built from unit devices repeated with its cell, and both carries are 0.73 of a code.

**Retimer clocks late.** With 100 fF assumed on the retimer clocks, ck_ret ran 43 ps behind the slicer clocks. Wider retimer paths brought it to 1 ps, but the real retimer and slicer pins then showed that both loads are close to 38 fF. The retimer paths are now copies of the slicer paths, and the spacing holds within 6 ps. A dummy NAND with its second input at vss gave p7 a 3 ps error, because its input capacitance differs from a gate that is enabled. The dummies are tied to en like the real gates.

**Clock buffer power.** The first chains were a NAND and three inverters per output. Feeding each output from the opposite phase removed one inverter from every path and 45 µA of current.

**Slow iout pole while held.** The first clamp, a 1.4/0.3 µm NMOS diode, has about 4 kΩ at ss. With the 0.55 pF of the DAC's output side on iout it made a 2.7 ns pole, and the DAC current at its pin carried the charging current of that capacitance, 117 to 534 ppm above its settled value at the end of the warm-up at ss. A wide PMOS diode (24/0.3 µm) brought the pole to 1.2 ns, but its level fell by 1.6 mV/°C, sat 0.1 V below the running level at 105 °C, and start_slope_ps_per_c rose to 4.8 at ss. The clamp is now a PMOS and an NMOS diode in parallel, whose level drift was chosen for the start slope (see below).

**Kick on the diode line.** When the output units switch on, their falling drains pull ib down by about 20 mV through the gate overlap. The units then ran up to three times their current, which drove iout 0.16 V above its held level, and ib recovered with a 2.4 ns time constant. With the faster clamp this tail still left the warm-up at 23 ns at ss. XCkick returns the charge from en, and the warm-up at ss is now 19.4 ns.

**Start latency depended on the start state.** While held, sa0, sb0 and tb0 in stage 0 were connected only through devices that were off. After a wake from SLEEP they held other levels than in the operating point (sa0 0.29 V higher, tb0 0.20 V lower at ss and 0 °C), and the first edge came 7 ps earlier than in the settled deck. They are now pinned while held. The first version of the gated shifter pull-ups had the gated PMOS next to the output, and the node between the two PMOS floated in the same way (0.68 V after a wake, 1.20 V in the operating point at tt, 6.6 ps on the first edge), as did the inner node of each keeper and its dummy. The gated PMOS now sits at vdd, and the keepers have no series device.

**Level shifters held at ff and 105 °C.** At ff, 1.71 V and 105 °C the ring swings only 0.82 V at band 0, code 0, and the 1 µm NMOS pull-down of each shifter could not overcome its 0.42/0.15 µm PMOS, so band 0 at codes 0 and 256 and band 1 at code 0 gave no clock. A 1 µm long PMOS let the shifters switch down to 40 µA, but the slow pull-up raised the duty cycle of the clocks to 66% at tt (58% at 0.6 µm, 53% at 0.35 µm, which still failed at 50 µA). Each pull-up now runs through a PMOS gated by the opposite input.

**Start slope held up by the ring.** The start delay line's delay rises by about 3 ps/°C at ss, and with the NMOS clamp the ring's share of the start latency fell by about 1.9 ps/°C (ss with low R and C), which kept the total at 1.4 ps/°C at ss. A clamp whose level follows the running level removes this offset (2.26 ps/°C at ss with a PMOS and NMOS pair that drifts by −0.8 mV/°C). The clamp is therefore sized so that its level drifts by only about −0.3 mV/°C.

**Slow lower reference at a wake.** At ff, 1.89 V and 0 °C with high R and C the DAC current came up from below and was still 89 ppm low at the wake step, so the warm-up missed 24 ns. The lower diode had a cascode gated from vcn, which sat in triode and tied its 62 gates between vcn and xl. The kick of ubase at en pulled vcn about 18 mV down, and both lines then relaxed together with about 8 ns. The cascode is removed, which moves the diode's drain by 2.7 mV and leaves the DC carries forward (see Fine DAC carries). The line core_c of the bias now carries the full core current, and vcn gets twice its SLEEP current while en is high, into diodes that keep its level. The warm-up at that crossing is now 19.70 ns, and 19.83 ns at ss, where it was 19.45 ns. With the cascode removed and core_c changed but vcn still on its SLEEP current, vcn had about half its former capacitance, so a major carry, whose lower cascode gates take their charge from vcn, pulled it 0.37 V down instead of 0.24 V. The dco bench at tt then read the carry steps at −0.88% (−0.33% before), and the active vcn current brought them to −0.22%. A MIM capacitor of 80 fF from en_b to iout, tried to cancel the overshoot of iout at en, overcompensated at ss (21% low 4 ns after en, 216 ppm low 22 ns after en, against +80 ppm without it) and was dropped.

## Open items

- ib, vcp, xl and vcn settle with 2.7 ns to 3.0 ns at ss, and core_c with 2.9 ns at ff_high_rc, a little above the 2.5 ns that the warm-up budget gives each pole (see SLEEP state and wake). The DAC current is within 7 ppm of the settled deck at the wake step at every locked corner.
- The wake frequency error of 28.6 ppm at tt stays while the DAC current is within 1 ppm at the wake step, so it does not come from the DAC.
- A major carry switches all five lower cells at once, and their cascode gates take their charge from vcn, which dips by about 0.2 V. In a copy of the settled deck at tt that holds the ring and steps the code from 255 to 256, the DAC current is about 1% low from 4 ns to 6 ns after the step, 0.15% low after 12 ns and within 0.01% after 18 ns, so the dco bench's carry figures, read 8 ns after the step, show a step backwards while the DC carries are forward. At ss they read −0.31% to −0.36% and at ss_low_rc −0.34% to −0.37%. With 40 units instead of 16 in XMvcna the dip of vcn at ss halved and the current 8 ns after the step was 0.70% low instead of 1.07%, because xl, kicked through the cells' drains, then sets the tail. That variant was not run through the benches.
- XCkick matches the overlap charge of the output units only as well as a MIM capacitor tracks a gate overlap across corners. It was sized at ss and tt. iout still overshoots its held level by 0.2 V to 0.3 V just after en, because the cascode nodes of the output units rest near vdd in SLEEP, and the clamp then sets the warm-up at ss.
- In SLEEP at ss the receiver drew 0.18 to 0.20 mW, of which 84 µA flowed in the retimer supply through master latches that floated while clkbuf held the clocks high. The retimer's clocked keepers removed it (see the retimer note), and the sleep bench at ss then gave 0.041 mW, with bias and DCO at 11.6 µA and 10.9 µA. With the faster core_c it gives 0.045 mW (commit d8c3627). At ff, 1.71 V and 105 °C the receiver drew 0.114 mW with the earlier retimer.
- The start delay line is enabled 2 ns before the wake step after a wake and 3 ns before it in the settled deck, which leaves about 2.4 ps of start error at tt.
- The start slope stays under 2 ps/°C only because the ring's share of the start latency falls with temperature while the start delay line's rises by about 3 ps/°C at ss.
- The gated shifter pull-ups lowered the ring frequency at a given current by about 4%, so the band table below is from the earlier ring, and at ss 500 MHz now lies in bands 12 and 13, near the top of bands 2 to 13.
- The band table was run at tt only, and with an intermediate ring. At ss and ff only the 500 MHz bands were simulated as transients, so band 0's lowest code at ss and ff and the band overlap there rest on DC currents.
- The supply sensitivity of the frequency was measured as a transient at tt and ss only. At ff it rests on the DC current figure (28.2 ppm/mV of current, about 20 ppm/mV of frequency).
- The start path slope was measured at tt only.
- The fine range is −14.6% and +12.6% rather than ±12%, because the frequency follows about the 0.72 power of the current.
- No mismatch run was made. The thermometer segments cover code9..code7 only, and the lower five bits come from a sub-reference whose carry depends on a ratio of 62 to 64 diode units.
- The DC operating point of the ring's hold latch is not unique while start is low and the stop window is closed. With an intermediate ring, the lane's DCO deck landed on the free-running midpoint of the ring at two codes and read 512 MHz. The final ring gave the held state at codes 512, 513, 523 and 300 in that deck, but the latch itself is unchanged.
- The level shifter takes about 460 ps from the ring node to p0, which makes up most of the start latency and of its temperature slope.
- clkbuf is over its 0.8 mW budget by 0.17 mW.
- Nothing sets the ring's stop latch at power-up. A wake from the released latch runs the ring for about a cycle at en and shifts the warm-up (18.70 ns against 19.45 ns at ss), though the rows were met in that run.

## Testbenches on the DCO path

Two command benches, `dco` and `sleep`, and the table target `make dco_table` simulate the DCO path alone, written by `benches/dco_path.py`. The path deck holds bias, ctle, wakedet, start_delay, dco_dac, dco_ring and clkbuf as they are connected in the top, on one analog supply written `{vdd}`. The CTLE is there as the load on ib_ctle, with its inputs at the transmitter's idle common mode (1.2 V behind 50 Ω a side) and its outputs on the top's wire capacitance. The wakedet inputs are driven by a differential step behind 500 Ω a side (about the CTLE's output resistance) at a 1.45 V common mode, from −60 mV to +40 mV in 100 ps. The clocks carry the loads of the lane's DCO deck (28 fF on each ck_d and ck_e, 110 fF on ck_ret and clk_div), and the top's wire capacitors are on fire, start, iout and the phases. Every logic input (en_bias, en_ctle, en_clk, arm, force, band, code and sd_code) that changes within a run comes from a sky130_fd_sc_hd__buf_2 fed by a PWL source with 50 ps edges, so band and code can step within one run. An input that holds one level through the run, and whose source no control line alters, comes from its own sky130_fd_sc_hd__conb_1 tie cell instead. A buffer adds six transistors to every time step, and tying the held inputs made the settled deck of the sleep bench 14% cheaper with the same figures. The DAC output current is recorded by ngspice's `.probe` on the iout pin of the dco_dac instance.

Every run uses the lane's simulator settings (Gear integration, reltol 1e-3, 20 ps largest step), because the ring frequency depends on them by up to 0.1%: at tt, band 7, code 512 a 20 ps step gave 504.26 MHz, no step limit 503.55 MHz and trapezoidal integration 504.89 MHz. The DCO figures are therefore those that the lane decks reproduce, not an absolute frequency. All figures here are schematic figures.

### Start sequence

A run that starts the ring begins from an operating point with the bias and CTLE enabled and en_clk and arm low, so fire and the clk_div divider start cleared. The ring's stop latch has a second, released operating point, with iout on and in SLEEP alike. Every burst ends with the latch set, so every path deck, and the receiver deck in SLEEP, clamps it set for the operating point with `.ic v(xring.hold)={vdd} v(xring.ylatch)=0`, as the lane deck does. en_clk rises at 1 ns, arm at 2 ns and the wake step at 4 ns, with sd_code at 64. The start latency is the time from the upward zero crossing of the differential wakedet input to the first rising edge of ck_d0.

### The dco testbench

`signoff sim signoff/rudi.toml dco --corner tt` runs only what its rows read, in two decks:

1. `dco_temp`, 10 °C from the corner toward the middle of the range (35 °C at tt, 95 °C at ss, 10 °C at ff). The corner header sets the temperature with `.temp`, so the deck sets the other temperature with `option temp=...` in its control block. It starts the ring at band 7, code 512, for the frequency that chooses the band, and reads the DAC current of band 7 with the ring held from the operating point of that start. A second transient, back at the corner temperature with every band and code input altered to 0, starts band 0 at code 0 from its own operating point.
2. `dco_slopes` at the corner temperature starts the ring at code 512 of the band nearest 500 MHz (the best band), and two more transients in the same deck repeat the start, each from its own operating point: one 10 °C away, and one with the DC value of the supply source altered to 10 mV above the corner's (`alter vdd_a dc = ...`). All three end at 28 ns. The supply change moves the analog rail vdd_a only.

The band ends, the major carries and a supply step within one run are no longer in the CI bench. `make dco_carries` runs them at tt, ss and ff outside CI (`signoff sim benches/dco_table.toml dco_carries`), with the windows and settling times described under DCO table below, and `make dco_table` runs the full table.

The bands to measure are chosen from that start. The DAC's input diode has 34 − band units, so the current of band b is the held current of band 7 times 27 / (34 − b). The band 7 frequency 10 °C away is scaled to each band by that current to the power 0.75, and the two bands nearest 500 MHz within a factor of 1.2 are taken. DC sweeps of all sixteen bands agreed with the unit ratio within 0.13% at tt, ss and ff (tree 4377ba7), which moves the estimate by less than 0.1%, while the bands lie 2% to 4% apart. This estimate only chooses the bands. Whether a band holds 500 MHz is decided on its measured frequencies at codes 0 and 1023.

The supply and temperature figures compare two starts, each from its own operating point, over the same four cycles of ck_d0 that follow 16 ns (12 ns after the wake step). The first four cycles after a start are 2.6%, 0.7%, 0.17% and 0.07% long at tt. From the fifth cycle on, every period is within 120 ppm of the settled one, and the error alternates in sign from cycle to cycle, so an even number of cycles is taken. A step within one run does not give the settled supply figure, because the DAC and bias relax for far longer than the window after it. The section on results below shows both.

| Figure | Meaning |
|---|---|
| `bands_holding_500mhz` | Bands measured with f(code 0) ≤ 500 MHz ≤ f(code 1023) |
| `f_bB_cC_mhz` | Frequency of the four data clocks at band B, code C, one period fitted to their rising edges over the window. The carries are measured on the best band only. |
| `step_bB_cC_ppm` | f(C)/f(C − 1) − 1 across the carry into code C |
| `band0_code0_mhz`, `band0_oscillates` | Band 0 at code 0 from a start; it oscillates when ck_d0 rises at least three times from 16 to 30 ns |
| `supply_ppm_per_mv` | Magnitude of the frequency change per mV between the start at the corner supply and the start 10 mV higher, code 512 of the best band, settled (the row dco_supply) |
| `supply_step_ppm_per_mv` | Magnitude of the frequency change per mV across the step within the run, 12 ns after the step, at code 512 of the best band. It shows the transient response and is not settled. |
| `temp_ppm_per_c` | Frequency change from the corner to 10 °C away, per °C, with its sign, code 512 of the best band |
| `start_latency_ns` | Start latency at code 512 of the best band |
| `start_slope_ps_per_c` | Magnitude of the start latency change over 10 °C |

The log gives every window with its edge count and the drift from its first half to its second, which shows whether a point had settled.

### The sleep testbench

`signoff sim signoff/rudi.toml sleep --corner tt` first simulates the whole receiver (spice/rudi_rx.sp) with every enable low and the codes held by tie cells (CTLE code 11, band 7, code 512, sd_code 64, trims 0), the transmitter holding a steady 0. The slicer clocks are high in this state and the slicers see equal inputs, so the operating point settles on the balanced state of their latches, which a real latch leaves on its mismatch. The deck therefore holds each latch resolved with `.ic` for the operating point and lets it go at the start of a 2 ns run. `power_mw` is the power of the seven block supplies averaged over its second nanosecond. Left balanced, the latches draw about 1.3 mW more at tt.

It then runs two starts on the path deck. The settled deck has bias and CTLE enabled in its operating point and the start sequence above, and runs 54 ns past the wake step, which holds the start and 20 cycles at the slowest corner. The wake deck starts from an operating point with every enable low. en_bias and en_ctle rise at 2 ns, en_clk and arm rise at the end of the default 24 ns warm-up (26 ns), and the wake step arrives 2 ns later. It runs past the wake step for the settled deck's start latency and 22 of its cycles, plus 1 ns, and at most 54 ns. A wake that needs more than that fails its error rows by far.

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

`model_records(band, code, table_bands, extra_bands)` in benches/dco_path.py returns the dco, dco_supply_ppm_per_mv, dco_temp_ppm_per_c and start_slope_ps_per_c records of the model's parameter file from one deck with three transients. The first starts the ring at the given band and code and measures the settled frequency from 36 to 41 ns on the four data clocks (`rudi_measure phase-frequency`), which lies within 50 ppm of the frequency 100 ns after the start at tt, ss and ff. It then holds the given code of each extra band, and codes 0, 512 and 1023 of the table bands (by default the band and its neighbours). The own band goes down from its code to code 0, the lower band is crossed upwards, the own band's code 1023 follows a band change, and the upper band is crossed downwards, so no code step jumps by more than half the range. A band change settles for 12 ns and a code change for 4 ns, and each point is then measured over 7 ns (8 ns at code 0) on ck_d0. These points can be about 1% off, because the frequency overshoots a code jump and is still relaxing in the window. That is enough to choose a band and a code, and the lane benches measure the trained code again. A jump across the whole range, with 4 ns to settle, read 1.5% low at tt and is avoided. The second transient repeats the start 10 °C away, and the third at the corner temperature with the supply 10 mV higher, both to 28 ns. dco_supply_ppm_per_mv and dco_temp_ppm_per_c compare the same steady cycles as the dco bench. A point that gives no clock gets no record. The start_cycle records come from the start-path run in the whole receiver, which the characterisation measures against these dco records, so this deck does not time the ring's first cycles. Because the table now begins 67.6 ns sooner after the start, its points moved at tt (band 9 as in the lane, tree 8ebf7d9 against commit 4377ba7): band 9 code 0 by −0.17%, band 8 code 512 by −0.15%, band 8 code 1023 and band 10 code 512 by −0.09%, and the others by less than 0.03%. The settled point moved by −10 ppm, and the supply, temperature and start slope records by less than 0.2%. `signoff sim benches/dco_table.toml dco_records --corner tt` runs it at band 7, code 512 and prints the records in its log.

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

The tables below come from `signoff sim signoff/rudi.toml dco --corner C` and `... sleep --corner C` on the tree of commit 8ebf7d9, whose blocks are those of commit 9e8e768 (schematic). Against commit 9e8e768, the dco bench fits its table windows on the four data clocks over 4.5 ns (5 ns at code 0) instead of ck_d0 over 7 ns (8 ns), so every later point and the supply step come sooner. The figures that come from the starts (band 0, supply, temperature, start latency and slope) agree with commit 9e8e768 within 4 ppm for band 0 and one count of the last printed digit for the others.

| dco figure, tree 8ebf7d9 | tt | ss | ff |
|---|---|---|---|
| Bands holding 500 MHz | 9, 8 | 12, 13 | 3, 2 |
| Best band, code 0 / 1023 (MHz) | 439.16 / 568.11 | 434.85 / 551.77 | 430.12 / 561.81 |
| Step into code 256 (ppm) | −3313.5 | −1629.5 | −3551.9 |
| Step into code 768 (ppm) | −2827.9 | −2279.3 | −3402.0 |
| Step into code 512 (ppm) | −2833.9 | −1961.6 | −3355.6 |
| Second band, code 0 / 1023 (MHz) | 427.44 / 551.56 | 451.59 / 569.60 | 420.98 / 547.85 |
| Band 0, code 0, after a start | 344.59 MHz | 316.40 MHz | 400.89 MHz |
| supply_ppm_per_mv | 2.04 | 10.33 | 8.25 |
| supply_step_ppm_per_mv | 305.12 | 245.24 | 342.04 |
| temp_ppm_per_c | +190.75 | +15.02 | +342.60 |
| start_latency_ns | 4.2405 | 5.1651 | 3.6958 |
| start_slope_ps_per_c | 0.627 | 1.560 | 1.339 |
| ngspice CPU time (s) | 579 | 502 | 731 |

The shorter windows move the code 0 points by up to 0.16% (ss), the code 1023 points by up to 0.01% and the carry steps by up to 550 ppm (ss, code 256), because the frequency still relaxes in the window. The step within the run reads 9% to 13% lower, because it now comes 2.5 ns sooner after the 511 to 512 carry, while the DAC still relaxes.

| sleep figure, tree 8ebf7d9 | tt | ss | ff |
|---|---|---|---|
| power_mw | 0.0443 | 0.1845 | 0.0541 |
| warmup_ns | 19.56 | 19.45 | 18.74 |
| iout error at the wake step | −42 ppm | −40 ppm | −23 ppm |
| wake_freq_error_ppm | 37.6 | 5.6 | 28.8 |
| wake_start_error_ps | 2.14 | 0.04 | 0.01 |
| wake_latency_ns | 4.3305 | 5.3721 | 3.5457 |
| ngspice CPU time (s) | 247 | 231 | 305 |

The settled deck gives the figures of commit 9e8e768. The wake deck now takes the held band, code and sd_code bits from tie cells instead of buffers, which moves the first edge after a wake at tt by 0.3 ps and the frequency error of the first 20 cycles by up to 12 ppm (ff). The figures before, with buffers, are in Results, Wake from SLEEP.

The dco bench on the merged blocks of commit 9e8e768, with the redesigned ring and the settled supply figure (`signoff sim signoff/rudi.toml dco --corner C`), gave the figures below. The sleep bench on the same tree gave exactly the sleep figures of commit 3291fec in Results, Wake from SLEEP, in 248, 227 and 289 s of ngspice CPU time.

| dco figure, commit 9e8e768 | tt | ss | ff |
|---|---|---|---|
| Bands holding 500 MHz | 2 | 2 | 2 |
| Band 0, code 0, after a start | 344.59 MHz | 316.40 MHz | 400.89 MHz |
| supply_ppm_per_mv, settled, best band, code 512 | 2.05 | 10.34 | 8.25 |
| supply_step_ppm_per_mv, 12 ns after a step within the run | 349.89 | 273.39 | 376.81 |
| temp_ppm_per_c (best band, code 512) | +190.74 | +15.01 | +342.60 |
| start_latency_ns (best band, code 512) | 4.2405 | 5.1651 | 3.6958 |
| start_slope_ps_per_c | 0.628 | 1.560 | 1.339 |
| ngspice CPU time (s) | 673 | 586 | 807 |

The runs below were made before the ring's redesign, on the blocks of commit c3b6d4c (bias and dco_dac as redesigned for the wake). Each was made with `signoff sim signoff/rudi.toml sleep --corner C` or `... dco --corner C`. The CPU time is the ngspice CPU time that the bench prints. The machine ran six to eight simulations at once, so the same deck varies by up to about 25% in CPU time from run to run. The simulated time of the path decks is given as well, because at the lane's 20 ps step limit it sets the cost (about 52 time points a nanosecond, 1.6 to 2 s of CPU a nanosecond).

| sleep figure | tt | ss | ff |
|---|---|---|---|
| power_mw | 0.0443 | 0.1845 | 0.0541 |
| warmup_ns | 19.35 | 26.0, not settled | 15.26 |
| iout at the wake step against settled | 2 ppm | 119 ppm | −6 ppm |
| wake_freq_error_ppm | 19.3 | 2.5 | 11.2 |
| wake_start_error_ps | 2.40 | 4.02 | 2.30 |
| wake_latency_ns | 4.4368 | 5.4286 | 3.6401 |
| Path decks simulated (settled + wake, ns) | 58.5 + 78.0 | 58.5 + 82.5 | 58.5 + 70.4 |
| ngspice CPU time (s) | 288 | 236 | 300 |

At tt the DAC current settles as a single pole and enters the 75 ppm band 19.3 ns after the enables. At ss it is still 119 ppm off at the wake step, so the warm-up there is longer than the default. The SLEEP power at ss is about four times the typical figure, and which supply draws it has not been looked at. Before the changes of this section the sleep bench at tt took 338 s (with the balanced-latch run and 64.5 + 88.5 ns of path decks) and gave the same figures.

| dco figure | tt | ss | ff |
|---|---|---|---|
| Bands holding 500 MHz | 7, 6 | 11, 10 | 1, 0 |
| Best band, code 0 / 1023 (MHz) | 432.79 / 560.40 | 439.86 / 556.88 | 429.81 / 560.41 |
| Step into code 256 (ppm) | −3024.5 | −2125.4 | −3752.4 |
| Step into code 512 (ppm) | −2977.1 | −2200.3 | −3637.4 |
| Step into code 768 (ppm) | −2903.3 | −2279.9 | −3149.0 |
| Second band, code 0 / 1023 (MHz) | 422.05 / 545.06 | 428.07 / 540.74 | 421.09 / 547.58 |
| Band 0, code 0, after a start | 361.10 MHz | 336.02 MHz | 421.11 MHz |
| supply_ppm_per_mv, settled, best band, code 512 | 25.62 | 26.52 | 19.98 |
| supply_step_ppm_per_mv, 12 ns after a step within the run | 345.91 | 286.49 | 397.39 |
| temp_ppm_per_c (best band, code 512) | +244.21 | +76.43 | +250.57 |
| start_latency_ns (best band, code 512) | 4.4344 | 5.1848 | 3.9639 |
| start_slope_ps_per_c | 0.090 | 0.973 | 0.033 |
| Path decks simulated (ns) | 356.5 | 356.5 | 356.5 |
| ngspice CPU time (s) | 730 | 618 | 843 |

Before the changes of this section the dco bench at tt took 576 s for 298.5 ns of path decks and gave 321.07 ppm/mV for the step within the run. The two starts 10 °C away and 10 mV higher at the best band cost 57 ns. With the supply, temperature and start figures taken at band 7 instead (commit be0bbbb, 336 ns), the runs took 659 and 713 s at tt, 552 s at ss and 771 s at ff, and the settled supply figure at band 7 was 25.62, 26.85 and 4.00 ppm/mV (at ff band 7 runs at 583 MHz, and the frequency falls with the supply there). The major carries still step backwards by 0.2% to 0.4%, 8 ns after a one-code step, which is the same slow relaxation that the step within the run shows, so these steps are not settled figures either. The DC steps of the DAC current are forward.

| model_records, from a build driver that calls it as the lane characterisation does | tt | ss | ff |
|---|---|---|---|
| Band, code | 7, 512 | 11, 512 | 1, 512 |
| dco_supply_ppm_per_mv | 26.48 | 26.52 | 19.98 |
| dco_temp_ppm_per_c | 244.2 | 76.43 | 250.6 |
| start_slope_ps_per_c | −0.090 | 0.973 | −0.033 |
| Path deck simulated (ns) | 281 | 281 | 281 |
| ngspice CPU time of the deck (s) | 495 | 434 | 598 |
| Before the changes: deck simulated (ns), CPU time (s), dco_supply_ppm_per_mv | 295, 501, 77.7 | 295, 459, 98.0 | 295, 678, 63.0 |

The DC survey and band 7 start that the lane characterisation runs before the records took 92 to 119 s. dco_temp_ppm_per_c moved as well (251.7 to 244.2 ppm/°C at tt, 110.5 to 76.4 ppm/°C at ss), because the old window, 8 to 16 ns after the wake step, held the first cycles after the start, whose error from the settled period changes with temperature. The settled supply figure depends on the band: at ff it is 20.0 ppm/mV at band 1, where the lane runs, and 4.0 ppm/mV at band 7 (583 MHz), so the dco bench takes it at the best band.

The first-cut blocks showed the failure the sleep bench was written for. From SLEEP at tt the DAC output stayed at 0.28 V with no current 26 ns after the enables, and the ring gave no clock within 48 ns of the wake step, while the SLEEP power was 0.3 µW. The dco bench at tt gave no clock at band 0, code 0 after a start. The first redesign (commit fe33a4c) started the ring from SLEEP, but at ss its held state depended on how it was reached (iout at 1.11 V and 70 µA after the wake, 1.37 V and 111 µA in the deck started settled), which gave 475 ppm and 72 ps of wake error.

### Cost

A path deck costs about 1.6 to 2 s of CPU a simulated nanosecond at the 20 ps step limit, and a DC point of the whole path about 3 s, because each needs gmin stepping. Four changes cut the cost of the dco bench and of the records that the lane characterisation takes from this file (its dco records piece: the band survey, `model_records` and the lane's own deck for the extra bands of the search).

| Change | Saving |
|---|---|
| Band survey scaled from band 7's held current instead of 16 DC points | 55 to 70 s at tt in the dco bench and in the records piece |
| Records deck measures the settled frequency from 36 to 41 ns instead of timing 40 ring cycles first | 67.6 ns of 281 ns of the records deck |
| Held inputs from tie cells instead of buffers | 14% of a deck whose inputs are all held (the settled sleep deck at tt, side by side), less where band and code step |
| dco table windows fitted on four clocks, 4.5 ns (5 ns at code 0) instead of 7 ns (8 ns) | 28.5 ns of 305.5 ns of the table deck |

The table gives the ngspice CPU time of the CI run of commit 4377ba7 and of the runs of tree 8ebf7d9. The later runs shared the machine with up to 19 other simulations, and the unchanged SLEEP power deck took 1.5 to 1.8 times as long as in the CI run (47.4 s against 26.2 s at tt), so these figures understate the saving. The runs side by side, on the same load, compare the trees of commits 550b183 and 8ebf7d9 at tt.

| Bench (ngspice CPU time, s) | tt | ss | ff |
|---|---|---|---|
| dco, commit 4377ba7 | 655 | 562 | 753 |
| dco, tree 8ebf7d9 | 579 | 502 | 731 |
| sleep, commit 4377ba7 | 250 | 241 | 275 |
| sleep, tree 8ebf7d9 | 247 | 231 | 305 |
| records piece, commit 4377ba7 | 641 | 616 | 792 |
| records piece, tree 8ebf7d9 | 501 | | |
| dco side by side, 550b183 against 8ebf7d9 | 731 against 569 | | |
| sleep side by side, 550b183 against 8ebf7d9 | 221 against 184 | | |
| records piece side by side, 550b183 against 8ebf7d9 | 765 against 525 | | |

Side by side the three cost 22% (dco), 17% (sleep) and 31% (records piece) less at tt. Scaled by these ratios, the CI run's 4785 s over tt, ss and ff for the three would come to about 3580 s, about 1200 s less. The records piece was run alone by a build driver that calls `ModelRun.measure_dco_records` of the lane bench. The lane then measures code 512 of the extra bands in a deck of its own, which starts the ring again. `model_records` can take these bands as `extra_bands` and holds them after the settled window, 12 ns after each band change as the lane's deck does, which saves that start and its first settle. The lane bench does not pass them yet. A build driver that passes them took 500 s at tt for the piece against 525 s, but its own band's code 0 then follows a band change and read 0.87% higher, and band 7 code 512 read 580 ppm lower than in the deck of its own.

### Testbench problems met and their fixes

**Band survey by transient.** The first dco bench stepped all sixteen bands at code 512 for 3.5 ns each after one start. The first-cut DAC did not follow a band change within that time (the frequency moved from 497 to 453 MHz over bands 0 to 7 and jumped to 1.1 GHz at band 8), so the survey chose the wrong bands. The bench then took the DAC current of every band from DC sweeps and scaled the band 7 frequency by it. Every point of those sweeps needed gmin stepping, about 55 s of CPU a run, so the bench now scales band 7's held current by the diode units instead (see The dco testbench).

**Balanced slicer latches in SLEEP.** The first SLEEP power came out at 1.05 mW, of which 0.56 mA flowed in the slicer supply. With the clocks held high and equal inputs, the operating point had put every StrongARM latch on its balanced state, with both outputs at 0.80 V. Holding the latches resolved with `.ic` for the operating point gives 0.12 µA in the slicer supply.

**Short windows.** Windows of three or four ck_d0 edges after a 2 ns settle gave steps of up to 1% and drifts of several thousand ppm within a window, because the ring was still recovering from the code jump before it. Each carry is now approached through its lower code after 16 ns, and the upper code is measured 8 ns after the one-code step, because the redesigned DAC still moves by about 300 ppm for 10 ns after a major carry. The drift column of the log shows what is left.

**End of run.** With the redesigned DAC two table runs stopped with a vanishing time step exactly at tstop, after every point had been written (trouble at the CTLE input source, at 185 ns and again at 185.5 ns with the run extended). A 60 ns run of the same deck ended cleanly. Every run now goes 0.5 ns past its last window, and a run that stops in this way exactly at tstop is kept only when every output file reaches tstop. The cause was not found.

**Twenty cycles at ss.** At ss the ring ran at 449 MHz and started 5.7 ns after the wake step, so 48 ns after the step held only 20 edges and the frequency over the first 20 cycles could not be measured. The settled deck now runs 54 ns past the wake step, and the wake deck runs as long as the settled deck's start and 22 of its cycles take.

**Released stop latch in the operating point.** With the DC sweeps removed, the operating point of the dco_temp deck at tt landed on the released state of the ring's stop latch (holdg low, p0 high), which the sweeps before it had steered away from. The held DAC current then read 79.33 µA instead of 79.98 µA, and a start from that state is not a start from the held ring. With the held inputs tied, the wake deck at ss found the released latch in SLEEP as well. The ring then ran for about a cycle when iout came up at en, until the stop window set the latch, and the DAC current settled from below, so warmup_ns read 18.70 ns against 19.45 ns (wake_start_error_ps 0.03, wake_freq_error_ppm 5.5). The receiver deck in SLEEP had found the released latch at ss before any of these changes. Every burst ends with the latch set, so every deck now clamps it set with `.ic`, as the lane deck does. The state after power-up is not set by anything, and the first wake after power-up can start from the released latch as in that run.

**Supply step within the run.** The first dco bench and the records deck stepped the supply by 10 mV within their run and compared the windows before and 12 ns after the step. They read 280 to 460 ppm/mV in the dco bench and 78 ppm/mV in the records at tt, while two starts at 1.80 V and 1.81 V give 26 ppm/mV. After the step the period shortens by 1.2% to 1.5% within two cycles and then relaxes slowly. In the records run at tt it was still 0.1% short 20 ns after the step, four times its settled change, and in the dco bench, where the step follows the 511 to 512 carry by 7 ns, it stayed 0.35% short. Both benches now repeat the start in the same deck after `alter vdd_a dc = ...` and compare the same cycles. With both starts held for 110 ns at tt, the figure is 26.05, 26.03 and 26.04 ppm/mV over 20 to 40, 40 to 70 and 70 to 108 ns, and 26.48 ppm/mV over the four cycles after 16 ns that the benches use, so these cycles give the settled figure to about 2%.

**en_clk late in the wake from SLEEP.** The sleep bench raised en_clk with arm, 24 ns after the other enables, while the logic raises it on entering WARMUP with the bias. The wake deck now raises it with the other enables, so the clock buffers and the start-delay line warm up as they do in the lane.

**Warm-up read at trapezoidal 10 ps.** With every DCO path deck moved to trapezoidal integration at 10 ps, the sleep bench read a warm-up of 24.0 ns at tt, the time arm rises, because that setting leaves the DAC current's slow tail about 150 ppm off (see Ring timing in the transistor decks). The warm-up is now read on a Gear deck of its own from SLEEP to the wake edge, which gave 15.7 ns at tt and agrees with trapezoidal integration at 2 ps.
