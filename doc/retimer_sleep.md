# Retimer in SLEEP

The retimer's 16 flip-flops are master-slave pairs of pass gates and inverters (their timing is given in Slicers and retimer, section Retimer). Each master latch has a clocked keeper: an inverter from the master's output node (`_m2`) drives a pass gate back onto the master's input node (`_m1`). The keeper's pass gate conducts while the flip-flop's clock is high, when the input pass gate is off, so it never fights a write. All four keeper devices are minimum size.

clkbuf holds ck_ret0, ck_ret1 and every other clock high while en_clk is low, so in SLEEP every master is closed and every slave is open. With the keepers the master holds its level statically and the slave follows it, so no node of the retimer floats in SLEEP and the word is kept. The slaves stay dynamic. A slave floats only while its clock is low, which lasts 1 ns in every ring period while the clocks run. In WARMUP and ARMED en_clk is high and the held ring leaves ck_ret0 low and ck_ret1 high, so the slaves of the 14 flip-flops on ck_ret0 float until the burst arrives or the arm time-out (16 µs by default) ends the state.

The keepers add one NMOS gate to c0 (or c1) and one PMOS gate to c0b (or c1b) per flip-flop. The c0 buffers were widened to keep their fanout (1.5/3 µm and 2/4 µm, from 1/2 µm and 1.5/3 µm), which adds about 2 fF to ck_ret0 at each retimer. The retimer now holds 236 devices instead of 172.

## Results

Every figure below comes from the schematic, on commit 37add2a unless stated otherwise.

| Figure | tt | ss | ff |
|---|---|---|---|
| `power_mw` in SLEEP, before the keepers (tree 9e8e768) | 0.044 | 0.1845 | 0.054 |
| `power_mw` in SLEEP, with the keepers | 0.0442 | 0.0408 | |
| Retimer supply current in the SLEEP operating point, before | 32 nA | 84.1 µA | |
| Retimer supply current in the SLEEP operating point, with the keepers | 12 nA | 0.094 µA | |

`power_mw` comes from `signoff sim signoff/rudi.toml sleep --corner C --out build/runs/sleep_C`, which also reported at ss `warmup_ns` 19.447, `wake_freq_error_ppm` 5.6 and `wake_start_error_ps` 0.04, and at tt 19.563, 40.2 and 2.44. The retimer currents are `i(vdd_ret)` from an `op` of the sleep bench's `sleep_power.sp`, copied from the run folder with the retimer subcircuit of either version.

## Failures met

**84 µA in the retimer supply in SLEEP at ss.** In the SLEEP operating point at ss (1.71 V, 105 °C) the master node of each of the eight word flip-flops of both retimers sat at 0.82 V, and each input inverter of those masters conducted 5.2 µA, 84 µA in all. With the clocks held high the master input pass gate is off and the master node was held by leakage alone. The word flip-flops hold a 0 through the hold multiplexer, and the junction of the PMOS pass gate's drain to its n-well pulls the node up against the off current of the NMOS pass gate, so the node settles between the rails. The capture and delay flip-flops held a 1 in the same run, which the same leakage keeps, so they drew nothing. At tt the retimer drew 32 nA, because the leakage there leaves the nodes near the rails. The master latches now have clocked keepers, and the retimer draws 0.094 µA at ss.

**Unclocked keeper too strong.** A first keeper was a weak inverter (0.42/0.6 µm) from `_m2` straight back onto `_m1`, which needs only two devices a flip-flop. At ss, in a deck of the retimer alone with kit buffers on its inputs and clocks, flip-flop a0 never captured a 1. The minimum PMOS pass gate and the NMOS pass gate, which passes a high level weakly, could not pull the node past the inverter's threshold against the keeper's NMOS. The keeper is now clocked, so it is off while the master is written.
