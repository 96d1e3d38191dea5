# Start model check

The link model places the first ring edge after a wake from the `start_latency` records of the parameter file, which the characterisation measures on the transistors at start-delay codes 0, 64 and 127 and the model interpolates linearly in code. The logic bench trains the Verilated logic on the committed files in model/params, so those files must still describe the circuits. The start_model bench checks this at the one code that matters, the start-delay code that the logic trains on the committed file.

## How the bench works

The bench (benches/start_model.py) runs once at each corner, on the schematics of every block in the lane:

1. It reads model/params/CORNER.txt and prints its first line to the log, which names the run that wrote the file.
2. It trains the logic on that file for the long channel with `rudi_link train --params model/params/CORNER.txt --channel long` (seed 1), and prints the trained CTLE and start-delay codes.
3. `rudi_measure start-model` reads the file with the model's own reader and gives the model's start latency at the trained codes, together with the timing of the recorded pulse that places the wake edge in the deck.
4. It runs the characterisation's end-to-end start-path deck at the trained start-delay code only: the transmitter on the preamble, the long channel, rx_term, the CTLE at the trained code, wakedet, start_delay, the DAC, the ring, clkbuf and the slicer bank on the real clocks, without retimers. The DCO runs at the file's first dco record, which is the point where the start-latency records were measured.
5. `rudi_measure start-model --transistors` gives the model's latency less the transistor latency.

The committed files carry the offset spreads of the link model, so the mismatch-free `rudi_lane train` refuses them. On copies with both spreads set to 0 it trains the same codes at all three corners.

The start latency runs from the first upward zero crossing at the slicer inputs to the first rising edge of ck_d0, as in the records.

| Figure | Unit | Meaning |
|---|---|---|
| sd_code, ctle_code | | Codes trained on the committed file (model) |
| transistor_start_latency_ps | ps | Start latency at the trained code (transistors) |
| model_start_latency_ps | ps | Start latency that the file gives at the trained code (model) |
| model_start_error_ps | ps | Model less transistors |
| cpu_s | s | CPU time of every child process |

The row model_start_error holds model_start_error_ps between -10 and 10 ps at every corner. That is 0.02 UI, half of the 0.04 UI that the specification allows for the model's sampling phase.

To run it at one corner:

```
signoff sim signoff/rudi.toml start_model --corner tt --out build/runs/start_tt
```

A run costs one ngspice transient of about 90 CPU seconds and a training of about 1.5 CPU seconds.

## Results

In the CI run of commit 939472f the bench ran on the files that `make params` wrote from the blocks and benches of commit a607be4, whose start paths run at the trained DCO point.

| Corner | CTLE code | Start-delay code | Transistors (ps) | Model (ps) | Error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 11 | 49 | 4111.4 | 4113.4 | 2.02 | 97 |
| ss | 10 | 65 | 5175.2 | 5175.2 | 0.00 | 91 |
| ff | 12 | 59 | 3639.3 | 3644.4 | 5.07 | 100 |

At ss the trained code is the code of the file's start path, so the record itself is compared. At tt and ff the trained code lies two codes from it, and the error is that of the straight line through the record and code 96.

The figures below come from `signoff sim signoff/rudi.toml start_model --corner CORNER` on the schematics of commit 4027770, with the redesigned ring, against the parameter files that `make params` wrote from the same tree (ff from a repeat of its link_model run, named in the file's first line).

| Corner | CTLE code | Start-delay code | Transistors (ps) | Model (ps) | Error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 10 | 47 | 4079.5 | 4072.6 | -6.89 | 95 |
| ss | 9 | 59 | 5091.9 | 5097.4 | 5.43 | 85 |
| ff | 12 | 57 | 3634.1 | 3643.6 | 9.46 | 95 |

The first runs, on the ring before its redesign and the files of trees 6ad046f and 9109b9e, trained codes 81, 67 and 85 and gave -2.37, 9.03 and 0.71 ps.

The margin is small at ff and at ss. The start delay is not exactly linear between codes 32 and 96, and the circuit can lie up to about 9 ps off the straight line through the two records (ss at code 67 before the ring's redesign, ff at code 57 after it). If a change to the start path makes the row fail, you should add a third start-latency code to the characterisation rather than widen the limit.

Note that the bench holds the circuits to the committed files. After a change to any block of the start path, you must write the files again with `make params`, or the row can fail against the old records.

## Fault

tests/faults/start_delay_bits.patch swaps code6 and code5 in the subckt line of spice/start_delay.sp, a port-order slip that crosses the two top bits of the start-delay code. With the codes trained before the ring's redesign (81, 67 and 85, bit 6 set and bit 5 clear) each selects the delay of a code 32 lower. Applied to a copy of the tree and run at tt, the start latency at code 81 fell to 4284.1 ps and model_start_error_ps was 343.68 ps (schematic, 99 CPU s), so the row failed. The codes trained now (47, 59 and 57) have bit 5 set and bit 6 clear, so the patch moves each to the delay of a code 32 higher. That run was not repeated outside CI.

## Ring held at the start

The first run at tt failed in rudi_measure start-latency, because ck_d0 rose at 3.04 ns, after the measurement window opened at 3 ns and before the wake edge. The lane deck starts the ring's stop latch set with a `.nodeset` on hold and ylatch, but at code 81 the operating point still settled with the latch released, so the ring ran from en_clk until its stop window set the latch at 3.3 ns. The lane deck now clamps the same two nodes with `.ic`, for every bench that uses it. At code 32 the clamped deck gives 4115.68 ps, the value of the record, so the clamp does not change a start from the held state.
