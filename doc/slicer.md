# Slicers and retimer

The receiver samples the CTLE output with eight StrongARM slicers, four for data and four for edges, and each group of four feeds a 4:8 retimer. The slicer holds its decision in a NAND SR latch, so q stays valid for a whole ring period. Offset is trimmed by binary-weighted MOS capacitors on the two integrating nodes. The retimer turns the four staggered slicer outputs into an 8-bit word that is valid at the rising edge of clk_div. All figures below come from schematic simulations with junction areas and the bank's estimated wire loads, in the corner headers tt (1.8 V, 25 °C), ss (1.71 V, 105 °C, res and cap high) and ff (1.89 V, 0 °C, res and cap low).

## Slicer

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| inp, inn | input | differential input, common mode 1.3 to 1.6 V |
| clk | input | evaluates while high, precharges while low, samples on the rising edge |
| q, qb | output | q is high when inp was above inn at the last rising edge of clk, held through precharge |
| trim5 | input | trim sign, static level |
| trim4 to trim0 | input | trim magnitude, binary, trim0 is the LSB, static levels |

The input pair (nfet_01v8_lvt, 5/0.3 µm) discharges the two integrating nodes dp and dn from vdd through a clocked lvt tail (8/0.15 µm). When the nodes have fallen by a threshold, the cross-coupled NMOS (3/0.15 µm) and PMOS (2/0.15 µm) pairs regenerate the outputs outn and outp. PMOS switches precharge all four nodes while clk is low. Each output drives two inverters, and the second pair drives the NAND SR latch. The buffers are needed because the latch loads the output that is about to flip more than the other one, which adds 3 to 5 mV of hysteresis when the latch sits directly on the outputs.

### Offset trim

Each integrating node carries five binary groups of minimum nfet_01v8 units (1, 2, 4, 8 and 16 units). A unit has its gate on a control line and its channel on the integrating node, so it inverts only after the node has fallen a threshold below the line. An asserted line therefore adds capacitance late in the integration, which keeps one unit near 2 mV of input-referred offset. Every control line is driven by an inverter scaled with its bit, and a NAND of the magnitude bit and the sign selects the line.

| trim5 | Lines asserted | Effect on the threshold |
|---|---|---|
| 1 | dp side, for each set magnitude bit | raised: q needs inp − inn above about +step × magnitude |
| 0 | dn side, for each set magnitude bit | lowered: q needs inp − inn above about −step × magnitude |

With a magnitude of zero every line is low, whatever trim5 is. The static trim logic draws only leakage.

### Results

The resolution run drives the inputs through 300 Ω per side, the clock through sky130_fd_sc_hd__clkbuf_4, and loads q with a kit inverter. Resolution time is measured from clk at the slicer pin to q crossing vdd/2 when a 1 mV input reverses the previous decision. q falls one gate later than it rises, so the falling case is the worst.

| Figure (schematic) | tt, 1.45 V | ss, 1.3 V | ss, 1.6 V | ff, 1.3 V | ff, 1.6 V |
|---|---|---|---|---|---|
| 1 mV, q rising (ps) | 242 | 320 | 312 | 194 | 182 |
| 1 mV, q falling (ps) | 275 | 372 | 364 | 217 | 204 |
| 0.3 mV, q falling (ps) | not run | 380 | 376 | 230 | 217 |
| 30 mV, q rising (ps) | 154 | 271 | not run | not run | 146 |

The trim run ramps the differential input slowly up and then down across several slicers at once, each with its own trim code and its own 300 Ω source resistors, and takes the threshold as the mean of the two switching points. The ramp moves 2 mV a clock cycle at tt and ff and 3 mV at ss, so the code +1 figures are coarse.

| Figure (schematic, 1.45 V) | tt | ss | ff |
|---|---|---|---|
| threshold at code +1 (mV) | +2.0 | +1.5 | +2.0 |
| threshold at code +31 (mV) | +61 | +50 to +56 | +74 |
| threshold at code −31 (mV) | −61 | −50 to −56 | −74 |
| mean step, code 31 over 31 (mV) | 1.97 | 1.7 | 2.39 |
| up minus down switching point (mV) | within one ramp step | two switchings at code ±31 | within one ramp step |

At ss and full trim the slicer shows a memory of about 3 mV: near the threshold, a decision of 1 makes the next decision of 1 harder, so the up-ramp switched twice between +49.6 and +55.6 mV. The cause is not yet isolated. The offset bench below finds 1.9 to 2.9 mV of memory at ss at trim 0 too, so the precharge of the trim units alone does not explain it. An offset calibration at ss can settle anywhere in this band, and the bench's trimmed offset includes it.

The input capacitance run is an AC analysis at 1 GHz with clk held low and held high (tt, 1.45 V). Each input presents 3.7 fF while the slicer is in reset and 12.0 fF after a decision, when the input devices are fully on. Half a period in each state gives about 8 fF on average, so the eight slicers of a bank load each CTLE output with about 63 fF plus the 18 fF wire estimate of the bank.

### Offset

The offset bench `slicer_offset` (benches/slicer_offset.sp) measures one slicer for each mismatch sample of signoff, 12 samples at each of tt, ss and ff. The slicer is clocked at 500 MHz through sky130_fd_sc_hd__clkbuf_4 and loaded by 40 µm of wire and by the part of a retimer that q reaches while the retimer's clocks are held low. That part is the open master pass gate of flip-flop a0, its inverter and the closed slave pass gate behind it, with the ck_ret0 buffer that holds their gates, copied device for device from the retimer. `make test` fails when the copy and the retimer differ (tests/retimer_load_test.py). Its inputs come from two ideal sources through 700 Ω `res_high_po` resistors of the CTLE's load geometry, with the bank's 18 fF of line on each input. The common mode is vdd − 0.32 V, within 20 mV of the CTLE's output at every corner (1.48, 1.39 and 1.55 V in its operating point). Kit buffers drive the six trim bits.

The deck runs one transient and pauses it 100 ps after every falling clock edge. At each pause the control script reads the decision of the last rising edge on q and sets the input and the trim for the next edge, so the slicer has one continuous history, as in the receiver. The sequence has three parts.

1. The offset calibration at zero input, as the logic's offset calibration does it: four decisions at each trim, starting at trim 0 and stepping one code a time against the sign of their majority until the majority changes sign (a tie counts as a change), or full scale is reached.
2. At trim 0, a search by halving steps from ±64 mV down to 0.5 mV, then a ramp in 0.5 mV steps down until four decisions in a row are 0, up until four in a row are 1, and down again until four in a row are 0.
3. The same at the trim that the calibration chose, with the search ending at 0.25 mV and the ramp in 0.25 mV steps.

The post script `rudi_measure offset` replays the calibration from the recorded decisions and fails if the deck's search strays from it. It then takes every decision at trim 0 and at the chosen trim, whatever part of the sequence they belong to. The offset is the larger magnitude of the lowest input that gave a 1 and the highest input that gave a 0, so a decision that depends on the previous ones widens the offset instead of averaging out. The width of that band is printed as the memory (measurements, offset). The bench prints `offset_raw_mv` and `offset_trimmed_mv` for the rows offset_raw and offset_trimmed, and the memories, signed centres and chosen trim besides.

You run one corner with `signoff sim signoff/rudi.toml slicer_offset --corner tt --samples 12 -j 1`, and all three with `make slicer-offset`. A sample takes 58 to 133 decisions, and the CPU time of each corner is given in the table below. CPU time depends on the load of the machine. Run side by side with the deck that placed a whole retimer on q, tt sample 1 took 27 s against 68 s and ss sample 12 took 33 s against 91 s.

| Figure (schematic, 12 samples, `make slicer-offset`) | tt | ss | ff |
|---|---|---|---|
| Raw offset, sigma of the signed threshold | 8.74 mV | 8.78 mV | 8.74 mV |
| Raw offset, largest magnitude (row offset_raw) | 19.10 mV | 19.10 mV | 19.07 mV |
| Chosen trims | −10 to +7 | −12 to +9 | −8 to +6 |
| Trimmed offset, largest (row offset_trimmed, at most 10 mV) | 2.05 mV | 2.95 mV | 2.54 mV |
| Trimmed threshold, sigma of the signed value | 1.06 mV | 0.82 mV | 1.35 mV |
| Memory at trim 0, largest | below 0.5 mV | 2.93 mV | below 0.5 mV |
| Memory at the chosen trim, largest | 0.49 mV | 3.17 mV | 0.51 mV |
| Decisions a sample | 58 to 99 | 86 to 133 | 60 to 95 |
| User CPU time of the 12 samples, four runs on a shared machine | 243 to 318 s | 345 to 445 s | 274 to 336 s |

Against the CI run of commit 4377ba7, which placed a whole retimer on q, every raw offset of the 36 samples is within 1 µV and every trimmed offset within 0.25 mV. Two trimmed offsets moved by one ramp step, because one decision within a few µV of the threshold came out the other way: tt sample 3 from 0.245 to 0.007 mV and ff sample 4 from 1.780 to 1.530 mV. At reltol 1e-4 the present deck gives 0.007 and 1.277 mV for these samples, so both moves are towards the finer run.

The same 12 draws give nearly the same raw offsets at every corner, because signoff draws the mismatch with the same seeds. The raw sigma of 8.7 to 8.8 mV is a little above the 8 mV of the slicer's target in RUDI receiver slice architecture, Blocks, which 12 samples cannot tell apart from it (the true sigma lies between 0.75 and 1.55 times a 12-sample sigma with 90% confidence). The trim range is used to ±12 codes at most. Every trimmed offset is within 3 mV, memory included, against the specification's 10 mV and the 3 mV of the vertical margin budget (RUDI receiver slice architecture, Budgets).

At ss the slicer has 1.9 to 3.2 mV of memory at every trim, trim 0 included: near the threshold a decision of 1 makes the next 1 harder, so the decisions alternate over the band. It is therefore not a full-trim effect, and the trimmed offset at ss carries it in full. At tt and ff the band is below the ramp's step.

The memory at ss comes from the integrating nodes dp and dn, which do not fully recover through their 0.8 µm precharge switches in the low phase. For sample 12 at ss, dp − dn at the rising clock edge is +6 mV after a decision of 1 and −4 mV after a 0. The node that starts higher falls later, so each decision pushes the next one the other way. With the same mismatch draws, the memory of that sample fell from 2.93 mV to 0 at trims 0 and 1 when the bench added either a second 0.8 µm precharge switch on each integrating node or a 0.42 µm PMOS that shorts dp to dn while clk is low. Its raw offset fell from 2.95 to 1.48 mV and its run from 105 to about 60 clock cycles. With the shorting PMOS the nominal slicer at ss also lost its 5.4 mV of memory at full trim in `slicer_trim`, and its trim step rose from 1.49 to 1.60 mV and its range from ±46.3 to ±49.5 mV. The slicer itself has not been changed.

### Trim step and range

`slicer_trim` (benches/slicer_trim.sp) measures the thresholds of a nominal slicer at trims 0, +31 and −31 with the same pauses, search and ramp, and `rudi_measure thresholds` gives the mean step and the smaller reach of full scale. You run it with `make slicer-trim`. The nominal run at tt takes about 35 s of CPU.

| Figure (schematic, nominal, `make slicer-trim`) | tt | ss | ff |
|---|---|---|---|
| Mean trim step | 1.95 mV | 1.49 mV | 2.43 mV |
| Threshold at trim +31 | −60.4 mV | −46.3 mV | −75.0 mV |
| Threshold at trim −31 | +60.2 mV | +46.4 mV | +75.7 mV |
| Trim range, the smaller reach | ±60.2 mV | ±46.3 mV | ±75.0 mV |
| Largest memory of the three trims | 2.0 mV | 5.4 mV | 1.5 mV |

At ff and trim −31 one decision at +76.5 mV after a 0 at +72.4 mV came out 0, which gives the 1.5 mV of memory and moves the threshold by 0.77 mV from the run with a whole retimer on q (+74.95 mV and no memory). At reltol 1e-4 both loads give the same decisions, +75.30 mV and no memory, so the difference lies within the error of reltol 3e-4 and the memory at ff is numerical. The other figures agree with those of a whole retimer on q to the precision of the table.

At ss the mean step is 1.49 mV, just under the 1.5 mV of the slicer's target, and the range of ±46.3 mV just meets the ±45 mV. At full trim the memory rises to 2.0 mV at tt and 5.4 mV at ss. The calibration used at most 12 codes in the 36 samples, where the memory at ss stays near 3 mV.

### Records for the model

`benches/offset_params.py` gives the model's records slicer_offset_sigma, slicer_trim_step, slicer_trim_range and ctle_offset_sigma at one corner, in volts. The two sigmas are the sample sigmas (rudi_measure stats) of the recorded 12-sample runs in `benches/offset_record.txt`, which `make offset-record` writes from the runs of `make slicer-offset` and `make ctle-offset`. slicer_offset_sigma is the sigma of the signed raw threshold, and ctle_offset_sigma is that of the CTLE's first-stage offset at the slicer inputs for the CTLE code asked for (a code that was not recorded takes the next lower recorded one, 0, 12 or 15). The trim step and range come from one nominal run of `benches/slicer_trim.sp` with the header and netlist of the calling bench. A characterisation bench calls `offset_records(corner, header, netlist, workdir, ctle_code)`, and `python3 benches/offset_params.py --corner tt` prints the four records in the parameter file's format from a command bench's environment. The nominal run costs about 1 CPU minute (62 s at tt, where it printed 8.74 mV, 1.95 mV, 60.2 mV and, for code 13, 4.08 mV).

### Lane offset calibration

`lane_offset` (benches/lane_offset.py) checks that the offset calibration does not see the transmitter's idle level. The transmitter idles at a steady 0 (0.7 and 1.7 V open circuit behind 50 Ω) through `channel_long`, `rx_term` and the CTLE with cal set, which drives the slicer bank, the wake detector and their wires. All eight slicers are clocked together at 500 MHz through their own sky130_fd_sc_hd__clkbuf_4, and both retimers load them with their clocks held low. For CTLE codes 0 and 15 the deck first solves the operating point with the transmitter idle and again with a balanced transmitter (1.2 V on both sides), and prints the difference at the slicer inputs as the residual. It then runs the calibration of all eight slicers at once with the transmitter idle, and `rudi_measure offset --search-only` replays each slicer's search. You run it with `make lane-offset`, which draws two mismatch samples at tt through the stretch rows of `benches/offset_runs.toml` and takes about 18 CPU minutes a sample (2192 s for the two).

| Figure (schematic, tt, `make lane-offset`) | Sample 1 | Sample 2 |
|---|---|---|
| Level at the slicer inputs with cal set, code 0 | −6.896 mV | +5.447 mV |
| Residual, idle against balanced transmitter, code 0 | 0.00002 mV | 0.00003 mV |
| Trims of d0 to d3 and e0 to e3, code 0 | +5 +7 −2 +4 +3 −1 +11 −2 | +2 −2 −4 −2 +2 −11 +3 −7 |
| Level at the slicer inputs with cal set, code 15 | −5.364 mV | +2.714 mV |
| Residual, idle against balanced transmitter, code 15 | 0.00001 mV | 0.00001 mV |
| Trims of d0 to d3 and e0 to e3, code 15 | +3 +6 −3 +3 +2 −2 +10 −3 | +4 +1 −2 −1 +4 −9 +5 −6 |

With cal set the idle level does not reach the slicers: the residual is far under the 1 mV that Design review findings, R8 asks for. The level that the calibration sees is the second stage's own offset, which changes with the code (by 1.5 and 2.7 mV between codes 0 and 15 in the two samples), and the trims of the eight slicers follow it by one or two codes. No slicer ran out of range, and the largest trim was −11.

## Retimer

| Port | Direction | Function |
|---|---|---|
| q3 to q0 | input | decisions of slicers 3 to 0, slicer k clocked k × 500 ps after p0 |
| ck_ret0 | input | follows p6 (1.5 ns after p0), 2 ns period |
| ck_ret1 | input | follows p2 (0.5 ns after p0), 2 ns period |
| clk_div | input | p0 divided by two, used as a select level only |
| d7 to d0 | output | word, d0 the earliest bit, valid at the rising edge of clk_div |

The retimer contains 16 rising-edge master-slave flip-flops built from pass gates and inverters. Each master latch has a clocked keeper, so the retimer holds its state while the clocks are held high (see Retimer in SLEEP). The slave latches are dynamic. Times below are given from a rising edge of p0 at which clk_div rises (T).

| Flip-flops | Clock | Captures |
|---|---|---|
| a0, a1 | ck_ret0 | q0 and q1, about 1 ns into their valid windows |
| a2, a3 | ck_ret1 | q2 and q3, about 1 ns into their valid windows |
| e0 to e3 | ck_ret0 | a0 to a3, which keeps the previous ring cycle |
| d0 to d3 | ck_ret0, loads only while clk_div is high | e0 to e3 |
| d4 to d7 | ck_ret0, loads only while clk_div is high | a0 to a3 |

The word flip-flops load at T + 1.5 ns, when d0 to d3 hold the ring cycle that started at T − 4 ns and d4 to d7 the cycle that started at T − 2 ns. The word then holds until T + 5.5 ns, so the logic sees it at the clk_div edge T + 4 ns with about 2.3 ns of setup. A slicer 0 decision reaches the logic 16 UI after its sampling edge. clk_div only selects, so by the timing above it may lag the ck_ret clocks by up to about 1 ns, and its phase against the p0 pairs only moves the word boundary by four bits. The runs below place the clk_div edge on p0 with its own kit buffer, and a late or odd-phase clk_div has not been simulated.

The retimer run drives four data slicers of a slicer bank with a PRBS7 pattern of ±50 mV per side behind 500 Ω, and takes every clock (ck_d, ck_e, ck_ret and clk_div) from sky130_fd_sc_hd__clkbuf_4 cells fed by 50 ps source edges. Both retimers are placed, and every word bit drives a kit inverter. The words read at the rising edges of clk_div are compared with the sent bits over the best latency.

| Run (schematic) | Bits compared | Errors | Latency (bits) | Minimum setup to clk_div (ns) |
|---|---|---|---|---|
| tt, clk_div on even p0 edges | 36 | 0 | 16 | 2.31 |
| ss, clk_div on even p0 edges | 30 | 0 | 16 | 2.23 |
| ff, clk_div on even p0 edges | 30 | 0 | 16 | 2.35 |

## Slicer bank

spice/slicer_bank.sp places the eight slicers with their trims and adds estimated wire loads: 18 fF on each input line (120 µm along the bank), 9 fF on each slicer clock (60 µm from the bank edge) and 6 fF on each decision line to its retimer (40 µm). qb of every slicer is left unconnected inside the bank.

## Design notes

Each entry gives a failure met while the slicer and retimer were designed, its cause and the fix.

**Offset at code zero from the trim decode.** The first decode drove every control line from a NAND of the magnitude bit and the sign. At code zero the line on one side was held by two parallel PMOS and the line on the other side by one, and the lines bounce when the integrating node falls through the trim units. The unequal bounce gave a 5 to 10 mV offset that changed with the sign bit (tt). Every line is now driven by an inverter, so both sides see the same source impedance at code zero.

**Hysteresis from the SR latch.** With the NAND SR latch directly on outn and outp, the NAND whose other input is high loads its output with Miller charge, and only the side that would flip the latch sees it. After a large decision the slicer kept its previous answer for inputs of 3 to 5 mV at ss. Two inverters now sit between each latch output and the NAND, and the first one is skewed high (1.2/0.42 µm) so that it switches early. Its threshold stays below the 0.84 V common-mode dip of the outputs at ss, so the losing side does not glitch.

**Trim step three times too large.** Units with their gate on the integrating node and their channel on the control line gave 6 mV per minimum device at tt, the same on the outputs, because a minimum nfet_01v8 is already 4 % of the node capacitance. Turning the units round (gate on the line, channel on the node) makes them invert only late in the integration, which brings a unit to 2 mV.

**Trim not monotonic.** With equal 0.84 µm drivers on every line, code 16 gave no shift at all and code 8 only 6 mV (tt). The channel charge of the large groups pulled their line along with the integrating node, so those units never inverted. The line drivers are now scaled with the bit (0.42/0.84 µm times 2^k), and the shift is 2.0 mV per unit up to code 31.

**Memory from a weak precharge.** With 0.6 µm precharge switches on the outputs and integrating nodes, the outputs did not fully recover in the 0.9 ns low phase at ss, and 1 to 2 mV inputs followed the previous decision. The switches are 1 µm on the outputs and 0.8 µm on the integrating nodes.

**Simulation time.** The first bank with static keeper flip-flops in the retimers and a NOR decode took 270 s of CPU for 20 ns of the bank and both retimers at a 5 ps step. The retimer now uses flip-flops without keepers (172 devices instead of 332), and the NAND decode saves ten devices a slicer. The trim logic and its drivers still hold 62 of the 99 devices of a slicer. Even static, they are evaluated at every time step.

**False memory from trapezoidal integration.** The first offset runs used ngspice's default trapezoidal integration at reltol 1e-3. A nominal slicer at tt then decided 0 at zero input through trims +1 to +7 and calibrated to trim +8, and after a +30 mV input it kept deciding 1 at −10 mV for nine cycles, a memory of more than 20 mV. The same stimulus with Gear integration, or with reltol 1e-4, gives 0 at −10 mV from the first cycle and alternating decisions at zero input. The memory was numerical, so the offset decks run Gear integration at reltol 3e-4. On two tt samples the thresholds at reltol 3e-4 lay within 0.4 mV of those at reltol 1e-4, while Gear at reltol 1e-3 moved them by up to 0.8 mV and chose a neighbouring trim code for one sample. Slicer figures from runs with trapezoidal integration should not be trusted for memory or offset.

**Cost of the offset bench.** Restarting the transient for each trim step (alterparam and reset) cost about 1.6 s of CPU a restart, and a ramp over ±64 mV in 0.5 mV steps needs more than 500 clock cycles. The bench therefore runs one transient and steers it at pauses, with a search by halving steps before each ramp, which brings a sample to about 60 to 120 cycles. A whole retimer on q more than doubled the CPU time of a cycle, because its 172 devices are evaluated at every time step although they are static. The bench now copies only the 12 devices that q reaches with the retimer's clocks held low, and solves with KLU. This brought tt sample 1 from 47 to 18 s of CPU, with every threshold within 1 µV. Two other changes were tried and dropped. Pausing on the clock source's corner instead of 100 ps after it removed one breakpoint a cycle, but raised the rejected time points from 1335 to 1619. A maximum step of 200 ps instead of 50 ps saved only 6% of the iterations and moved the thresholds of the sample by up to 7 µV and its trimmed memory by 0.24 mV.

**Trim drivers and the mismatch draws.** Replacing the six sky130_fd_sc_hd__buf_2 trim drivers with sky130_fd_sc_hd__inv_1 changed the raw offset of tt sample 1 from 9.5 to 0.5 mV. signoff draws the mismatch in the order of the netlist, so fewer devices ahead of the slicer give it the draws of other devices. Every device ahead of the slicer in the offset and trim decks is therefore kept as it was, and new devices are placed after it.

