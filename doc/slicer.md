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

At ss and full trim the slicer shows a memory of about 3 mV: near the threshold, a decision of 1 makes the next decision of 1 harder, so the up-ramp switched twice between +49.6 and +55.6 mV. The cause is not yet isolated. The likely one is the incomplete precharge of an integrating node that carries all 31 units through the 0.8 µm switch in the 0.9 ns low phase at ss. An offset calibration that ends on a large code at ss can settle anywhere in this band.

The input capacitance run is an AC analysis at 1 GHz with clk held low and held high (tt, 1.45 V). Each input presents 3.7 fF while the slicer is in reset and 12.0 fF after a decision, when the input devices are fully on. Half a period in each state gives about 8 fF on average, so the eight slicers of a bank load each CTLE output with about 63 fF plus the 18 fF wire estimate of the bank.

The raw offset sigma has not been simulated yet. The input pair alone gives 6.3 mV from the PDK matching constant of nfet_01v8_lvt (5.46 mV·µm for one device, so 7.7 mV·µm for the pair), and the latch adds its share divided by the gain of the integration.

## Retimer

| Port | Direction | Function |
|---|---|---|
| q3 to q0 | input | decisions of slicers 3 to 0, slicer k clocked k × 500 ps after p0 |
| ck_ret0 | input | follows p6 (1.5 ns after p0), 2 ns period |
| ck_ret1 | input | follows p2 (0.5 ns after p0), 2 ns period |
| clk_div | input | p0 divided by two, used as a select level only |
| d7 to d0 | output | word, d0 the earliest bit, valid at the rising edge of clk_div |

The retimer contains 16 rising-edge master-slave flip-flops built from pass gates and inverters. Every latch node is rewritten at least every 2 ns, so the flip-flops carry no keepers. Times below are given from a rising edge of p0 at which clk_div rises (T).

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
