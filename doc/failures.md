# Failures

Each entry gives a failure met while a block or bench was designed, its cause and the fix. Figures are from the schematic runs of the time, which the block notes have since replaced.

## Channels

**Undefined parameter.** The first `channel_section` wrote `2*pi`, which the numparam expressions of ngspice 45 do not know, so the deck stopped. The section defines `twopi` as a number.

**Dispersion in a short ladder.** A 0.6 ns ladder of 30 sections with dielectric branches from 30 MHz and plain 50 Ω line values sat at 45 Ω from 1 to 3 GHz. The ladder is now 1.0 ns over 40 sections, the branches start at 100 MHz, and `Lline` and `Cline` give up the cells' share at 1 GHz (50.8 Ω at 1 GHz).

## Termination and CTLE

**Tail enable through a pass gate.** An NMOS pass switch on the tail gates had almost no overdrive at ss, and the CTLE took more than 15 ns to turn on. The tails are switched at their sources, with a matching switch in the diode leg.

**Slow turn-on.** With L = 0.5 µm tails the 50 µA reference had to charge about 0.55 pF of gate. Shorter tails and a kick capacitor in the bias of the time brought the turn-on at ss to 7.9 ns, and 11 ns after the offset fix.

**Negative peaking at code 0.** Code 0 had no zero and gave −1.4 dB at ss, which meets the 3 dB maximum only by its sign. C0 was raised 2.5 times (1.0 dB at ss).

**Low output common mode.** Shorter tails raised the mirror gain and left 1.31 V at ss. The loads were cut by 10%, the tails went to 13 and 17 units, and Rf was cut by 15%.

**First-stage offset.** 6.4 mV sigma at code 12 (tt) came from the heads of 2 µm wide loads and the tail mismatch. The loads went to w = 4 µm and the tails to L = 0.35 µm (3.7 mV).

## Bias

**Reference without headroom.** A Vgs/R reference under a source follower needed more than 1.71 V, and a three-branch version oscillated. A resistor from the switched supply into a diode replaced it, and the PTAT and Vgs/R core later replaced that.

**Reference followed the supply.** The first DAC reference was a resistor from vdd, so the DCO moved by 1089 ppm/mV. The reference is now the PTAT and Vgs/R mix of the bias core, sunk through cascodes.

**Core sensitive to its own drain.** Only 89 mV sits across XRref, so DIBL on XM2 moved the core by 82 ppm/mV. XM2 is 4 µm long and cascoded.

**Second operating point.** A cascode gate taken from the core's own stack let the core rest at about 0.4 µA. vcas comes from its own resistor and two diodes.

## Current DAC

**Slow cascade from SLEEP.** Five mirrors of long, weakly biased devices scaled the reference, and two had not moved 23 ns after en. The input side now stays on in SLEEP, and the diode line is made of short units.

**vcp dragged by the switches.** With the switch below the cascode, the cascode sources rose by 0.6 V at en and lifted vcp by 0.17 V for about 1 µs. The switch sits above the cascode, the diode units carry the same cascode and switch, and an 80 µA diode holds vcp while en is high.

**Floating lower cascode gates.** An NMOS pass gate had only 0.55 V of drive to pass vcn, and the output ended 120 ppm off for good. The pass gates are PMOS.

**Slow vcn.** 2 µm long lower cascodes put 150 fF on a 0.3 µA branch, a 19 ns time constant. The cascodes are 0.5 µm long and the branch runs eight units.

**Lower bits too large.** The lower feed drained into xl at 0.5 V while the output cells drain into iout at 1.1 V, so the feed ran 2 to 4% strong and the 31 to 32 carry went backwards at ff. A second cascode holds the feed near iout, and the lower diode has 62 units.

**Wide carries.** An early lower reference ran 11% high (MPG and its diode MP7 at very different drains in weak inversion), and the single wide switch of the large cells gave the 511 to 512 carry 2.5 codes. MP7 got 9 units and every switch is built from unit devices (0.73 of a code at both carries).

**Kick on the diode line.** The output units' falling drains pulled ib down by about 20 mV at en, so they ran up to three times their current and the warm-up at ss took 23 ns. XCkick returns the charge (19.4 ns).

**Slow lower reference at ff_high_rc.** The lower diode's cascode sat in triode and tied its gates between vcn and xl, which relaxed together with about 8 ns, and the DAC current was 89 ppm low at the wake step. The cascode is removed, core_c carries the full core current, and vcn gets twice its SLEEP current while en is high (19.70 ns). Without the active vcn current the carries read −0.88% 8 ns after a step. An 80 fF capacitor from en_b to iout overcompensated at ss and was dropped.

## Ring

**Held state set by its history.** The first redesign started from SLEEP, but at ss its held state depended on how it was reached (1.11 V and 70 µA after a wake, 1.37 V and 111 µA started settled), which gave 475 ppm and 72 ps of wake error. The clamp on iout and the pinned inner nodes below now fix the held state.

**Frequency drift after start.** iout rose to vdd while the ring was held, the DAC legs left saturation and dragged the 6.5 pF gate line pref3, and the period grew from 1790 ps to 1940 ps over 50 ns. The clamp holds iout near its running level, and the period settles within two cycles.

**Ring current in SLEEP.** With iout off, the level shifters drew 167 µA at tt. Always-on or 0.42/2 µm keepers skewed the phases by up to 190 ps. The keepers are minimum size, enabled only while iout is below about 0.6 V, and balanced by dummies.

**Slow iout pole while held.** A 1.4/0.3 µm NMOS diode clamp made a 2.7 ns pole at ss, and the DAC current was 117 to 534 ppm high at the end of the warm-up. A wide PMOS diode was fast but drifted by 1.6 mV/°C and raised the start slope to 4.8 ps/°C at ss. The clamp is a PMOS and an NMOS diode in parallel.

**Start slope.** A clamp whose level followed the running ring removed the ring's falling share of the start latency and gave 2.26 ps/°C at ss. The clamp is sized to drift by only about −0.3 mV/°C.

**Start latency set by floating nodes.** sa0, sb0 and tb0 of the held stage floated, and after a wake the first edge came 7 ps earlier than in the settled deck. A first gated shifter pull-up with the gated PMOS next to the output floated the same way (6.6 ps). The nodes are pinned, the gated PMOS sits at vdd, and the keepers have no series device.

**Level shifters held at ff and 105 °C.** The ring swings only 0.82 V at band 0, code 0, and the shifter's NMOS could not overcome its PMOS, so three codes gave no clock. A 1 µm long PMOS raised the duty cycle to 66% at tt. Each pull-up runs through a PMOS gated by the opposite input.

## Clock buffers

**Retimer clocks late.** With 100 fF assumed on the retimer clocks, ck_ret ran 43 ps behind, but the real loads are close to 38 fF. The retimer paths are copies of the slicer paths (within 6 ps). A dummy NAND with its input at vss gave p7 3 ps, so the dummies are tied to en.

**Clock buffer power.** A NAND and three inverters a path cost 45 µA more. Each output is fed from the opposite phase, one inverter fewer.

## Wake detector

**Slow first cut.** A skewed inverter with its weak device on the timed edge, a second inverter and the latch gate followed the mirror stage (412 ps at tt on 20 mV). o4 drives the set stack directly (247 ps).

**Latch fought its set.** A PMOS gated by o4 stayed on while o4 rose slowly. A weak keeper replaced the pull-up network (279 ps to 252 ps at ss).

**More gain was slower.** Larger loads and wider pairs saturated the second and third stages at the idle level. Only the input pair was widened, from 3 to 6 µm (236 ps at ss).

**Bias line pass gate.** An NMOS pass on the tail gate line left the line 12 mV short 30 ns after the bias was enabled at ss. The tails are switched at their sources and the diode and tail unit went to 4 µm (within 10 ns).

**Tail switch load on fire_b.** Source switches driven from fire_b added 45 fF and 70 ps. An inverter on fire drives them.

## Start-delay line

**Heavy segments.** With 16 units a segment, the boundary steps were 25 to 27 ps at ss, because a loaded stage also slows the next. A segment holds 15.5 units (12.4 to 12.8 ps at ss).

**Uneven segments.** Decoder gates of different stack heights let the switch gates kick by different amounts, and the weights spread by 13 ps at ss. Every select is driven by the same inverter (within 0.4 ps).

## Slicer

**Offset from the trim decode.** At code zero one line was held by two parallel PMOS and the other by one, and their unequal bounce gave 5 to 10 mV. Every line is driven by an inverter.

**Hysteresis from the SR latch.** The latch on the outputs loaded only the side about to flip, 3 to 5 mV at ss. Two inverters sit between each output and the NAND.

**Trim step too large.** Units with the gate on the integrating node gave 6 mV each. Turned round, they invert late in the integration (2 mV).

**Trim not monotonic.** With equal drivers, the large groups' channel charge pulled their lines along and code 16 gave no shift. The drivers are scaled with the bit.

**Weak precharge.** 0.6 µm precharge switches left 1 to 2 mV of memory at ss. They are 1 µm on the outputs and 0.8 µm on the integrating nodes.

**Slow bank.** Static keeper flip-flops and a NOR decode cost 270 s of CPU for 20 ns of the bank. The retimer lost those keepers and the decode became NAND.

**False memory from trapezoidal integration.** At reltol 1e-3 a nominal slicer showed more than 20 mV of memory, which Gear or reltol 1e-4 removed. The offset decks run Gear at reltol 3e-4.

**Cost of the offset bench.** Restarting for each trim step cost 1.6 s a restart over more than 500 cycles, and a whole retimer on q doubled the cost of a cycle. One steered transient with a halving search, the 12 devices that q reaches and KLU brought tt sample 1 from 47 to 18 s.

**Trim drivers and the mismatch draws.** Replacing the trim buffers with inverters moved tt sample 1's raw offset from 9.5 to 0.5 mV, because signoff draws in netlist order. Devices ahead of the slicer stay as they are.

## Retimer

**Current in SLEEP at ss.** With the clocks held high, each master node holding a 0 was held by leakage alone and settled between the rails, and the retimer drew 84 µA at ss. The masters have clocked keepers (0.094 µA).

**Unclocked keeper too strong.** A weak inverter straight back onto the master node kept flip-flop a0 from ever capturing a 1 at ss. The keeper is clocked, so it is off while the master is written.

## DCO path benches

**Band survey by transient.** The first-cut DAC did not follow a band change within 3.5 ns, so the survey chose the wrong bands. The bench scales band 7's held current by the diode units.

**Balanced latches in SLEEP.** The operating point put every slicer latch on its balanced state, and the SLEEP power read 1.05 mW. The deck holds the latches resolved with `.ic` (0.12 µA in the slicer supply).

**Short windows.** Windows of three or four edges after a 2 ns settle gave steps of up to 1%. Each carry is approached through its lower code after 16 ns and measured 8 ns after the one-code step.

**End of run.** Two table runs stopped with a vanishing time step exactly at tstop. Every run goes 0.5 ns past its last window and is kept only when every output reaches tstop. The cause was not found.

**Twenty cycles at ss.** 48 ns after the wake step held only 20 edges at ss. The settled deck runs 54 ns past the step.

**Released stop latch.** Operating points landed on the ring's released latch (79.33 µA instead of 79.98 µA held, a warm-up of 18.70 ns against 19.45 ns at ss), and at code 81 the start_model deck ran the ring before the wake edge despite a `.nodeset`. Every deck clamps the latch set with `.ic`.

**Supply step within the run.** A 10 mV step read 280 to 460 ppm/mV against 26 ppm/mV from two starts, because the period relaxes slowly after the step. Both benches repeat the start after `alter vdd_a dc = ...`.

**en_clk late in the wake.** The sleep bench raised en_clk with arm, while the logic raises it with the bias. It now rises with the other enables.

**Warm-up at trapezoidal 10 ps.** The sleep bench read 24.0 ns at tt, because that setting leaves the DAC's slow tail about 150 ppm off. The warm-up is read on a Gear deck (15.7 ns).

**Cost.** Scaling the band survey, measuring the settled frequency from 36 to 41 ns, tie cells on held inputs and windows fitted on four clocks made the dco, sleep and records decks 22%, 17% and 31% cheaper at tt, side by side on trees 550b183 and 8ebf7d9.

**Ring stop criterion.** Judging every clock's narrowest pulse failed a 0.82 last pulse on ck_e2 after clk_div's last edge. The bench judges clk_div, the runts and the held state, and reports the other clocks.

## Lane bench and characterisation

**Singular behavioural slicer.** Its state nodes had no DC path. Each has 1 GΩ to vss.

**Slow deck from logic loads.** Buffers on every output doubled the matrix load time. The outputs carry 2.5 fF and the levels come from one tie cell.

**Reference at the top of a flat eye.** The highest bin of a flat linear eye lay 86 ps before the transient centre. The reference is the middle of the open run.

**Bands without a record.** The band search tries bands 8, 4, 12 and so on from the reset codes. The DCO records hold band 7 and every band the search can try.

**Shared store.** A content-keyed store let the benches share a corner's characterisation, against the rule that benches share no results. It was removed, and each bench characterises its corner in one pass.

**Ring timing set by the integration.** Gear at 20 ps ran the ring 1700 ppm slow and 9 ps late, and codes trained on such records left the lane 0.19 UI off at bit 127. Every deck that times the ring integrates trapezoidally at 10 ps.

**FREQ away from 500 MHz.** Interpolating records read shortly after code jumps put FREQ at band 8 code 566 at tt (499.01 MHz). The aim run places the code first.

**Stepped points off by 700 ppm.** Points read after code steps scattered by ±200 ppm, and one after a carry was 700 ppm low. Each point starts from its own operating point.

**Start path without slicers.** A capacitor in place of the slicer bank left the model phase 0.049 UI off. The start path holds the slicer bank on the real clocks.

**Start path away from the trained point.** At ss_cold the start-path records lay at band 13 while the logic trained band 12, so the model released the ring 46 ps early (0.080 UI). In the CI run of commit a33970b a training that went back to the first start path's codes left ff at 0.049 UI. The start path now runs at the aimed DCO code, at fixed start-delay codes 0, 64 and 127.

## Link model and logic bench

**Words before word_valid.** word_valid rose only with the CDR's release, about bit 60 to 75, so bursts failed by 64 bits. The logic delivers words from the first full word after the ring starts.

**Training straight after reset.** CTRL train at the first wake toggled the start search token back, and START ended after one burst. The sequencer sets the token only on entering ARMED (case train_request).

**Sampling phase off by 0.1 UI.** The model fired at its linear wave's crossing, 60 to 79 ps early, and ran the DCO path's first cycles, about 350 ppm fast. It now uses `start_crossing`, `ctle_delay` and `start_cycle` measured in the whole receiver.

**Underflow in a parameter.** A pulse sample of −1.5·10⁻³⁰⁸ made strtod report a range error. Underflow reads as the tiny number, and only an overflow fails.

## Measurements

**Eye width cut by the correlation delay.** The correlation peak lies late in the bit on a channel with a long tail, and a single window gave 0.78 UI on a wave of about 0.99 UI. The window is moved to the eye centre and measured again (test eye_long_tail).
