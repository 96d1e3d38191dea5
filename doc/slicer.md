# Slicers and retimer

The receiver samples the CTLE output with eight StrongARM slicers, four for data and four for edges, and each group of four feeds a 4:8 retimer. A slicer holds its decision in a NAND SR latch, so q stays valid for a whole ring period. Its offset is trimmed by binary-weighted MOS capacitors on the two integrating nodes. The retimer turns the four staggered slicer outputs into an 8-bit word that is valid at the rising edge of clk_div. spice/slicer_bank.sp places the eight slicers with 18 fF on each input line, 9 fF on each slicer clock and 6 fF on each decision line. Every figure below comes from ngspice on the schematic, with junction areas and the bank's estimated wire loads.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| slicer | inp, inn | in | Differential input, common mode 1.3 to 1.6 V |
| slicer | clk | in | Evaluates while high, precharges while low, samples on the rising edge |
| slicer | q, qb | out | q is high when inp was above inn at the last rising edge, held through precharge |
| slicer | trim5 | in | Trim sign, static |
| slicer | trim4 to trim0 | in | Trim magnitude, binary, trim0 the LSB, static |
| retimer | q3 to q0 | in | Slicer decisions, slicer k clocked k × 500 ps after p0 |
| retimer | ck_ret0, ck_ret1 | in | Follow p6 (1.5 ns after p0) and p2 (0.5 ns after p0), 2 ns period |
| retimer | clk_div | in | p0 divided by two, used as a select level only |
| retimer | d7 to d0 | out | Word, d0 the earliest bit, valid at the rising edge of clk_div |

Both blocks also have vdd and vss.

## Results

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Offset after trim, worst of 12 samples (at most 10 mV) | 2.05 mV | 2.95 mV | 2.29 mV | slicer_offset, CI run of commit 13b039a |
| Offset before trim, worst of 12 samples | 19.1 mV | 19.1 mV | 19.1 mV | slicer_offset, CI run of commit 13b039a |
| Raw offset, sigma of the signed threshold | 8.74 mV | 8.78 mV | 8.74 mV | `make slicer-offset` |
| Trimmed threshold, sigma | 1.06 mV | 0.82 mV | 1.35 mV | `make slicer-offset` |
| Chosen trims | −10 to +7 | −12 to +9 | −8 to +6 | `make slicer-offset` |
| Decision memory at the chosen trim, largest | 0.49 mV | 3.17 mV | 0.51 mV | `make slicer-offset` |
| Mean trim step, nominal | 1.95 mV | 1.49 mV | 2.43 mV | `make slicer-trim` |
| Trim range, the smaller reach | ±60.2 mV | ±46.3 mV | ±75.0 mV | `make slicer-trim` |
| Resolution, 1 mV, q falling, 1.6 V common mode | | 364 ps | 204 ps | resolution run |
| Retimer errors over the compared bits, minimum setup to clk_div | 0 of 36, 2.31 ns | 0 of 30, 2.23 ns | 0 of 30, 2.35 ns | retimer run |
| Retimer supply current in SLEEP | 12 nA | 0.094 µA | 38 nA | SLEEP operating point, commit 845d3ee |

The resolution time at tt is 275 ps at a 1.45 V common mode. Each input presents 3.7 fF in reset and 12.0 fF after a decision (AC at 1 GHz, tt), about 63 fF on each CTLE output for the bank.

## Running the benches

| Command | What it runs |
|---|---|
| `signoff sim signoff/rudi.toml slicer_offset --corner tt --samples 12 -j 1` | The offset bench at one corner, in CI |
| `make slicer-offset`, `make slicer-trim`, `make lane-offset` | The offset bench at tt, ss and ff, the nominal trim, and the whole bank's calibration at tt, outside CI |
| `make ctle-offset offset-record` | The CTLE offset runs, then `benches/offset_record.txt` from both sets |

## Slicer

The input pair (nfet_01v8_lvt, 5/0.3 µm) discharges the integrating nodes dp and dn through a clocked lvt tail, and cross-coupled NMOS and PMOS pairs then regenerate the outputs. PMOS switches precharge all four nodes while clk is low (1 µm on the outputs, 0.8 µm on dp and dn). Each output drives two inverters before the NAND SR latch, because the latch loads the output that is about to flip, which adds 3 to 5 mV of hysteresis. The first inverter is skewed high so that it switches early.

Each integrating node carries five binary groups of minimum nfet_01v8 units (1 to 16 units), with the gate on a control line and the channel on the node. A unit inverts only after the node has fallen a threshold below the line, so it adds capacitance late in the integration, about 2 mV of input-referred offset. Every line is driven by an inverter scaled with its bit, selected by a NAND of the magnitude bit and the sign.

| trim5 | Lines asserted | Threshold |
|---|---|---|
| 1 | dp side, for each set magnitude bit | raised, q needs inp − inn above about +step × magnitude |
| 0 | dn side, for each set magnitude bit | lowered, q needs inp − inn above about −step × magnitude |

With a magnitude of zero every line is low, whatever trim5 is. The trim logic is static and draws only leakage.

## Retimer

The retimer contains 16 rising-edge master-slave flip-flops of pass gates and inverters. Times are given from a rising edge of p0 at which clk_div rises (T).

| Flip-flops | Clock | Captures |
|---|---|---|
| a0, a1 | ck_ret0 | q0 and q1, about 1 ns into their valid windows |
| a2, a3 | ck_ret1 | q2 and q3, about 1 ns into their valid windows |
| e0 to e3 | ck_ret0 | a0 to a3, which keeps the previous ring cycle |
| d0 to d3 | ck_ret0, loads only while clk_div is high | e0 to e3 |
| d4 to d7 | ck_ret0, loads only while clk_div is high | a0 to a3 |

The word flip-flops load at T + 1.5 ns, when d0 to d3 hold the ring cycle that started at T − 4 ns and d4 to d7 the cycle that started at T − 2 ns, and the logic reads the word at T + 4 ns with about 2.3 ns of setup. clk_div only selects, so it may lag the ck_ret clocks by up to about 1 ns, and its phase against the p0 pairs only moves the word boundary by four bits. A late or odd-phase clk_div has not been simulated.

Each master latch has a clocked keeper of minimum devices, an inverter from the master's output node (`_m2`) through a pass gate back onto its input node (`_m1`). The pass gate conducts only while the clock is high, so it never fights a write. clkbuf holds every clock high in SLEEP, so every master holds its level statically and every open slave follows it, and the word is kept. The slaves are dynamic. Note that in WARMUP and ARMED the held ring leaves ck_ret0 low, so the slaves of the 14 flip-flops on ck_ret0 float until the burst arrives or the arm time-out (16 µs by default) ends the state.

The retimer run drives four data slicers with a PRBS7 of ±50 mV a side behind 500 Ω and every clock from sky130_fd_sc_hd__clkbuf_4 cells, and compares the words with the sent bits at a latency of 16 bits. The SLEEP currents are `i(vdd_ret)` from an `op` of the sleep bench's `sleep_power.sp`.

## Offset benches

`slicer_offset` (benches/slicer_offset.sp) measures one slicer for each mismatch sample of signoff. The slicer is clocked at 500 MHz through sky130_fd_sc_hd__clkbuf_4 and loaded by 40 µm of wire and by the part of a retimer that q reaches with the retimer's clocks low, copied from the retimer (tests/retimer_load_test.py fails when they differ). Its inputs come through 700 Ω `res_high_po` resistors like the CTLE's loads, at a common mode within 20 mV of the CTLE's output. The deck runs one transient and pauses it 100 ps after every falling clock edge, where the control script reads the last decision and sets the input and trim for the next edge, so the slicer has one continuous history. The sequence has three parts.

1. The offset calibration at zero input, as the logic does it, with four decisions at each trim from trim 0, one code a time against their majority until it changes sign or full scale is reached.
2. At trim 0, a search by halving steps from ±64 mV to 0.5 mV, then a ramp in 0.5 mV steps down, up and down again until four decisions in a row agree.
3. The same at the chosen trim, in 0.25 mV steps.

`rudi_measure offset` replays the calibration and takes the offset as the larger magnitude of the lowest input that gave a 1 and the highest that gave a 0, so a decision that depends on history widens the offset instead of averaging out (see Lane measurements, Slicer decisions). 12 samples take 243 to 445 s of user CPU time a corner. Note that signoff draws the mismatch in netlist order, so every device ahead of the slicer in the offset and trim decks must stay as it is.

The same seeds give nearly the same raw offsets at every corner. The raw sigma of 8.7 to 8.8 mV is a little above the 8 mV target of RUDI receiver slice architecture, Blocks, which 12 samples cannot tell apart from it (the true sigma lies between 0.75 and 1.55 times a 12-sample sigma with 90% confidence). Every trimmed offset is within 3 mV, memory included, against the specification's 10 mV and the 3 mV of the vertical margin budget (RUDI receiver slice architecture, Budgets).

`slicer_trim` (benches/slicer_trim.sp) measures a nominal slicer at trims 0, +31 and −31 in the same way. At ss the step of 1.49 mV is just under the slicer's target of 1.5 mV (`slicer_trim_ss`), and the range of ±46.3 mV just meets the ±45 mV. `benches/offset_params.py` gives the model's offset and trim records, the sigmas from `benches/offset_record.txt` and the step and range from one nominal slicer_trim run.

`lane_offset` (benches/lane_offset.py) checks that the offset calibration does not see the transmitter's idle level. The transmitter idles at a steady 0 through `channel_long`, `rx_term` and the CTLE with cal set, and all eight slicers calibrate at once. In two samples at tt (`make lane-offset`, 2192 s) the idle level moved the slicer inputs by at most 0.00003 mV against a balanced transmitter at codes 0 and 15, far under the 1 mV that Design review findings, R8, asks for. The calibration sees the second CTLE stage's own offset (−6.896 and +5.447 mV at code 0), and no trim went beyond ±11.

## Decision memory at ss

At ss the slicer has 1.9 to 3.2 mV of memory at every trim, trim 0 included (`slicer_memory`). Near the threshold a decision of 1 makes the next 1 harder, so the decisions alternate over the band, and the trimmed offset at ss carries it in full. At full trim it reaches 5.4 mV, but the calibration used at most 12 codes in the 36 samples.

The memory comes from dp and dn, which do not fully recover through their 0.8 µm precharge switches. For sample 12 at ss, dp − dn at the rising clock edge is +6 mV after a 1 and −4 mV after a 0. The memory of that sample fell from 2.93 mV to 0 at trims 0 and 1 with either a second 0.8 µm precharge switch on each node or a 0.42 µm PMOS that shorts dp to dn while clk is low, and with the shorting PMOS the nominal trim step at ss rose from 1.49 to 1.60 mV. The slicer itself has not been changed.

Note that slicer figures from runs with trapezoidal integration must not be trusted for memory or offset. The offset decks run Gear integration at reltol 3e-4 (see Failures, Slicer).
