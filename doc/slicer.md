# Slicers and retimer

The receiver samples the CTLE output with eight StrongARM slicers, four for data and four for edges, and each group of four feeds a 4:8 retimer. A slicer holds its decision in a NAND SR latch, so q stays valid for a whole ring period. Its offset is trimmed by binary-weighted MOS capacitors on the two integrating nodes. The retimer turns the four staggered slicer outputs into an 8-bit word that is valid at the rising edge of clk_div. spice/slicer_bank.sp places the eight slicers with 18 fF on each input line, 9 fF on each slicer clock and 6 fF on each decision line. The figures in Results come from ngspice on the schematic, with junction areas and the bank's estimated wire loads, and Layout gives the extracted ones.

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
| Offset after trim, worst of 12 samples (at most 10 mV) | 2.55 mV | 1.51 mV | 2.29 mV | `make slicer-offset`, tree ae53929 |
| Offset before trim, worst of 12 samples | 19.1 mV | 18.6 mV | 19.1 mV | `make slicer-offset`, tree ae53929 |
| Raw offset, sigma of the signed threshold | 8.74 mV | 8.67 mV | 8.75 mV | `make slicer-offset`, tree ae53929 |
| Chosen trims | −10 to +7 | −12 to +9 | −8 to +6 | `make slicer-offset`, tree ae53929 |
| Decision memory at the chosen trim, largest | 0.505 mV | 0 | 0.505 mV | `make slicer-offset`, tree ae53929 |
| Latch outputs half the supply apart, 1 mV input (at most 400 ps) | 200.7 ps | 275.0 ps | 150.8 ps | slicer_decision `--schematic`, commit 4b8a064 |
| Clock to q, 1 mV input, slower sign (at most 500 ps) | 276.8 ps | 378.6 ps | 208.2 ps | slicer_decision `--schematic`, commit 4b8a064 |
| Retimer errors over the compared bits, minimum setup to clk_div | 0 of 36, 2.31 ns | 0 of 30, 2.23 ns | 0 of 30, 2.35 ns | retimer run |
| Retimer supply current in SLEEP | 12 nA | 0.094 µA | 38 nA | SLEEP operating point, commit 845d3ee |

The two memories of 0.505 mV are two 0.25 mV ramp steps in one sample each, and both read 0 when the sample is rerun at reltol 1e-4 or at a 10 ps step, so they are numerical. The slicer_decision times are the worst of three common modes (the CTLE's, 1.3 V and 1.6 V), and you run the bench with `signoff sim signoff/rudi_slicer.toml slicer_decision --corner tt`, on the schematic with `--schematic` (about 70 CPU s extracted). Each input presents 3.7 fF in reset and 12.0 fF after a decision (AC at 1 GHz, tt), about 63 fF on each CTLE output for the bank.

## Running the benches

| Command | What it runs |
|---|---|
| `signoff sim signoff/rudi.toml slicer_offset --corner tt --samples 12 -j 1` | The offset bench at one corner, in CI |
| `make slicer-offset`, `make slicer-trim`, `make lane-offset` | The offset bench at tt, ss and ff, the nominal trim, and the whole bank's calibration at tt, outside CI |
| `make ctle-offset offset-record` | The CTLE offset runs, then `benches/offset_record.txt` from both sets |

## Slicer

The input pair (nfet_01v8_lvt, 5/0.3 µm) discharges the integrating nodes dp and dn through a clocked lvt tail, and cross-coupled NMOS and PMOS pairs then regenerate the outputs. PMOS switches precharge all four nodes while clk is low (1 µm on the outputs, 0.8 µm on dp and dn). A minimum PMOS (Xeqd, 0.42/0.15 µm) with its gate on clk also shorts dp to dn while clk is low, so that every evaluation starts with the two nodes equal, and it is off while clk is high. It removed the decision memory at ss and costs about 20 ps of clock to q there, through conduction while the clock rises. Each output drives two inverters before the NAND SR latch, because the latch loads the output that is about to flip, which adds 3 to 5 mV of hysteresis. The first inverter is skewed high so that it switches early.

Each integrating node carries five binary groups of minimum nfet_01v8 units (1 to 16 units), with the gate on a control line and the channel on the node. A unit inverts only after the node has fallen a threshold below the line, so it adds capacitance late in the integration, about 2 mV of input-referred offset. Every line is driven by an inverter scaled with its bit, selected by a NAND of the magnitude bit and the sign.

| trim5 | Lines asserted | Threshold |
|---|---|---|
| 1 | dp side, for each set magnitude bit | raised, q needs inp − inn above about +step × magnitude |
| 0 | dn side, for each set magnitude bit | lowered, q needs inp − inn above about −step × magnitude |

With a magnitude of zero every line is low, whatever trim5 is. The trim logic is static and draws only leakage.

## Layout

layout/slicer.py draws the slicer in gdstk, and `make layout` writes build/gds/slicer.gds. The cell is 47.8 × 17.8 µm and mirrored about its vertical axis, with the dp side on the left and the dn side on the right.

| Place | Contents |
|---|---|
| Bottom centre | Input pair as one strip of eight 1.25/0.3 µm lvt fingers (inp inp inn inn inn inn inp inp, common centroid), an lvt dummy tied to vss at each end, the tail as four 1 µm fingers on each side, substrate taps |
| Centre | Latch NMOS under the latch and precharge PMOS on shared poly, Xeqd on the axis, one poly clock bar |
| Top centre | Both buffer pairs and the SR latch, q and qb labelled on their met2 tracks |
| Sides | The 31 trim units of each node on one strip, the five control lines, two rows of decoder NAND gates and line drivers |
| Top band | vss, vdd, trim0 to trim5 and signb on met2 across the cell |

The integrating nodes and the latch outputs change track height on the axis, so that each spends the same length on each track and sees the same neighbours. The output crossing sits inside a vdd screen, and inp and inn reach their gates under their own drains with a vss screen at each dummy. The clock reaches the tail from met3 risers at ±6 µm and never crosses inp or inn. The extracted couplings of dp and dn to the outputs, the inputs and the clock agree within 0.01 fF.

Run the layout checks with `make layout` and `signoff run signoff/rudi_slicer.toml` (KLayout and Magic DRC, LVS by Magic and netgen, capacitance extraction and slicer_decision at tt, ss and ff). signoff/rudi.toml gives the slicer its layout too, so every bench that holds a slicer simulates the extracted netlist. The fault tests/faults/slicer_trim_via.patch leaves out the via of one trim line and must fail LVS.

| Figure | Schematic | Extracted | Run |
|---|---|---|---|
| Area | | 849 µm² | signoff pex, commit 4b8a064 |
| Wiring capacitance | | 181 fF | signoff pex, commit 4b8a064 |
| Clock to q, 1 mV, tt / ss / ff (at most 500 ps) | 276.8 / 378.6 / 208.2 ps | 371.1 / 493.0 / 276.9 ps | slicer_decision, commit 4b8a064 |
| Systematic offset at trim 0, no mismatch, tt / ss | 0.000 / 0.000 mV | −0.002 / −0.001 mV | slicer_offset `--samples 0`, working tree of commit 4b8a064 |
| Decision memory at trim 0, no mismatch, ss | 0 | 1.44 mV | slicer_offset `--samples 0`, working tree of commit 4b8a064 |
| Mean trim step, nominal, tt / ss / ff | | 1.70 / 1.36 / 2.10 mV | `make slicer-trim`, commit 530ac77 |
| Trim range, the smaller reach, tt / ss / ff | | ±52.5 / ±42.1 / ±65.0 mV | `make slicer-trim`, commit 530ac77 |
| Offset after trim, worst of 12 samples at three corners | 2.55 mV | 2.57 mV | CI runs of commits c70969c and c14ed88 |
| Long-channel lane at tt, bits and eye | 88, 515.9 mV, 0.92 UI | 88, 503.9 mV, 0.92 UI | CI runs of commits c70969c and c14ed88 |
| Long-channel lane at ss, bits and eye | 88, 710.5 mV, 0.90 UI | 88, 751.0 mV, 0.88 UI | CI runs of commits c70969c and c14ed88 |
| Long-channel lane at ff, bits and eye | 88, 379.3 mV, 0.90 UI | 88, 369.7 mV, 0.90 UI | CI runs of commits c70969c and c14ed88 |

Most of the extracted slicer's extra delay comes from the wiring of q, the latch outputs and the buffers, and the first buffers and the SR latch were widened for it (see Failures, Slicer layout). At ss it meets 500 ps with 7 ps to spare. The lane's figures on extracted slicers are in the README.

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

The same seeds give nearly the same raw offsets at every corner. The raw sigma of 8.7 to 8.8 mV is a little above the 8 mV target of RUDI receiver slice architecture, Blocks, which 12 samples cannot tell apart from it (the true sigma lies between 0.75 and 1.55 times a 12-sample sigma with 90% confidence). Every trimmed offset is within 2.6 mV, memory included, against the specification's 10 mV and the 3 mV of the vertical margin budget (RUDI receiver slice architecture, Budgets).

`slicer_trim` (benches/slicer_trim.sp) measures a nominal slicer at trims 0, +31 and −31 in the same way. On the drawn slicer (see Layout) the range at ss is short of the ±45 mV that RUDI receiver slice architecture, Blocks, asks of the slicer, and the step is under its 1.5 mV. The trim moves the threshold by a ratio of capacitances, so the wiring that the layout adds to dp and dn shrinks both. The worst raw offset at ss, 19.1 mV in the CI run of commit c14ed88, is under half of that reach, and the trimmed offsets stay within 2.6 mV. `benches/offset_params.py` gives the model's offset and trim records, the sigmas from `benches/offset_record.txt` and the step and range from one nominal slicer_trim run.

`lane_offset` (benches/lane_offset.py) checks that the offset calibration does not see the transmitter's idle level. The transmitter idles at a steady 0 through `channel_long`, `rx_term` and the CTLE with cal set, and all eight slicers calibrate at once. In two samples at tt (`make lane-offset`, 2192 s) the idle level moved the slicer inputs by at most 0.00003 mV against a balanced transmitter at codes 0 and 15, far under the 1 mV that Design review findings, R8, asks for. The calibration sees the second CTLE stage's own offset (−6.896 and +5.447 mV at code 0), and no trim went beyond ±11.

## Decision memory

Before the equaliser the slicer had 1.9 to 3.2 mV of memory at ss at every trim, because dp and dn did not fully recover through their precharge switches (see Failures, Slicer). With Xeqd the memory at ss is 0 in all 12 samples. One sample each at tt and ff still shows 0.505 mV at the offset deck's settings, which reads 0 at reltol 1e-4 or a 10 ps step, so `slicer_memory` stays open until the figure at the deck's own settings is under 0.5 mV.

Note that slicer figures from runs with trapezoidal integration must not be trusted for memory or offset. The offset decks run Gear integration at reltol 3e-4 (see Failures, Slicer).

## Noise

ngspice has no periodic noise analysis, so the link model takes the slicer's own input noise from a first-order analysis of the integration phase. While clk is high and before the latch NMOS conduct, the pair's drain currents discharge dp and dn, each of capacitance C. A differential input v moves the charge between the two nodes by v · gm · T, where gm is one side's transconductance averaged over the integration time T, so the nodes see a gain of gm · T / C. Each side's channel noise, white with a one-sided density of 4γkT · gm, adds a charge of variance 2γkT · gm · T to its own node. Referred to the input through the same integration, the two sides give

σ²_pair = 4γkT / (gm · T)

The precharge leaves kT/C on each node when it opens, 2kT/C between them, which refers to σ²_reset = 2kT · C / (gm · T)². The slicer's own noise is the root sum of squares of the two. The method follows the time-domain noise analysis of dynamic regenerative comparators by P. Nuzzo, F. De Bernardinis, P. Terreni and G. Van der Plas, "Noise analysis of regenerative comparators for reconfigurable ADC architectures", IEEE Transactions on Circuits and Systems I: Regular Papers, vol. 55, no. 6, July 2008. Only its abstract was read here, and the two expressions are derived for this slicer. They assume that:

- the channel noise is white and thermal with one noise factor γ over the integration, and flicker noise is left out;
- dp and dn integrate linearly on a fixed C;
- the integration ends when the latch outputs have fallen 5% of the supply, and the noise of the latch and of the regeneration that follows is neglected, because it enters after the input has been integrated.

The characterisation's `slicer_noise` deck measures the three quantities on one slicer from the bench's netlist, so the lane benches read the extracted layout. The slicer sits at trim 0 at the CTLE output common mode of the `noise` deck's operating point, behind 700 Ω `res_high_po` resistors and 18 fF lines, clocked at 500 MHz through `clkbuf_4`, with q on a retimer whose clocks are held low. Its rising edges see −4, +4 and −4 mV. For each of the last two, the deck integrates the difference of the two sides' input-finger currents from the clock's half-supply crossing to the end of the integration, and reads the change of v(dn) − v(dp) over the same window. Between the two steps, the charge per volt of input is gm · T and its ratio to the swing per volt is C. A replica of one input finger, outside the slicer, is then set to the mean gate, drain and source levels of the first window, and its drain noise at 200 MHz through a noiseless 1 Ω sense resistor gives the kit model's γ = S_id / (4kT · gm). The deck costs about 11 CPU s a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pair transconductance of one side, mean over the integration | 1.236 mS | 0.832 mS | 1.558 mS |
| Integration time, clock edge to latch start | 68.4 ps | 108.0 ps | 43.8 ps |
| Capacitance of dp or dn | 45.0 fF | 55.3 fF | 43.3 fF |
| Noise factor γ of the kit's model | 1.57 | 1.56 | 1.70 |
| Input noise of the pair | 0.552 mV | 0.602 mV | 0.612 mV |
| Input noise of the precharge kT/C | 0.228 mV | 0.268 mV | 0.265 mV |
| Slicer's own input noise | 0.597 mV | 0.659 mV | 0.667 mV |
| With the front-end noise of the committed parameter file (1.016, 1.286 and 1.022 mV) | 1.178 mV | 1.445 mV | 1.221 mV |

The figures come from the `slicer_noise` deck run by itself at each corner on the extracted slicer of `signoff sim signoff/rudi.toml slicer_offset --samples 0`, at the offset deck's common mode of the supply less 0.32 V, commit ee9d52f. They are estimates of the analysis above, not a simulated noise. The last row adds the front-end noise of `model/params/CORNER.txt` in root sum of squares, and at ss the sum is 0.055 mV under the 1.5 mV of the vertical margin budget (RUDI receiver slice architecture, Budgets).
