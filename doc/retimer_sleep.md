# Retimer in SLEEP

The retimer's 16 flip-flops are master-slave pairs of pass gates and inverters (their timing is given in Slicers and retimer, section Retimer). Each master latch has a clocked keeper: an inverter from the master's output node (`_m2`) drives a pass gate back onto the master's input node (`_m1`). The keeper's pass gate conducts while the flip-flop's clock is high, when the input pass gate is off, so it never fights a write. All four keeper devices are minimum size.

clkbuf holds ck_ret0, ck_ret1 and every other clock high while en_clk is low, so in SLEEP every master is closed and every slave is open. With the keepers the master holds its level statically and the slave follows it, so no node of the retimer floats in SLEEP and the word is kept. The slaves stay dynamic. A slave floats only while its clock is low, which lasts 1 ns in every ring period while the clocks run. In WARMUP and ARMED en_clk is high and the held ring leaves ck_ret0 low and ck_ret1 high, so the slaves of the 14 flip-flops on ck_ret0 float until the burst arrives or the arm time-out (16 µs by default) ends the state.

The keepers add one NMOS gate to c0 (or c1) and one PMOS gate to c0b (or c1b) per flip-flop. The c0 buffers were widened to keep their fanout (1.5/3 µm and 2/4 µm, from 1/2 µm and 1.5/3 µm), which adds about 2 fF to ck_ret0 at each retimer. The retimer now holds 236 devices instead of 172.

## Results

Every figure below comes from the schematic. The sleep runs were made on commit 845d3ee and the lane_short run on commit 27d6db1, which hold the same retimer.

| Figure | tt | ss | ff |
|---|---|---|---|
| `power_mw` in SLEEP, before the keepers | 0.044 | 0.1845 | 0.054 |
| `power_mw` in SLEEP, with the keepers | 0.0442 | 0.0408 | 0.0540 |
| `warmup_ns`, with the keepers | 19.563 | 19.447 | 18.743 |
| `wake_freq_error_ppm`, with the keepers | 40.2 | 5.6 | 40.9 |
| `wake_start_error_ps`, with the keepers | 2.44 | 0.04 | 0.01 |
| Retimer supply current in the SLEEP operating point, before | 32 nA | 84.1 µA | 75 nA |
| Retimer supply current in the SLEEP operating point, with the keepers | 12 nA | 0.094 µA | 38 nA |

The sleep figures come from `signoff sim signoff/rudi.toml sleep --corner C --out build/runs/final_sleep_C`. Before the keepers, the ss figure is the same command on commit 550b183 and the tt and ff figures are those recorded for tree 9e8e768. The retimer currents are `i(vdd_ret)` from an `op` of the bench's `sleep_power.sp`, copied from the run folder with the retimer subcircuit of either version. At ff the remaining 54 µW is drawn by the bias and the DCO reference (13.3 µA and 14.9 µA in the same operating point), not by the retimer.

`signoff sim signoff/rudi.toml lane_short --corner tt --out build/runs/final_lane_short_tt` gave the figures below for 88 compared bits. The word changes about 1.5 ns after each rising edge of clk_div and is stable for about 2.5 ns before the next one in its waveform, as the retimer timing in Slicers and retimer gives.

| Figure | lane_short, tt |
|---|---|
| `bits_matched`, latency | 88, 8 bits, 0 errors |
| `first_good_ui` | 7 |
| `eye_height_mv`, `eye_width_ui` | 1137.5 mV, 0.950 UI |
| `energy_pj_per_bit` | 3.225 |
| `sampling_phase_bit40_ui`, `sampling_phase_bit127_ui` | −0.063, −0.087 |
| `model_phase_error_ui` | 0.053 |
| `cpu_s` | 431, with every characterisation piece from the store (2269 for the same retimer with none) |

## Failures met

**84 µA in the retimer supply in SLEEP at ss.** In the SLEEP operating point at ss (1.71 V, 105 °C) the master node of each of the eight word flip-flops of both retimers sat at 0.82 V, and each input inverter of those masters conducted 5.2 µA, 84 µA in all. With the clocks held high the master input pass gate is off and the master node was held by leakage alone. The word flip-flops held a 0 through the hold multiplexer, and the largest current into the node was the reverse current of the PMOS pass gate's drain junction to its n-well, which pulled it up from that 0 until it settled between the rails. The capture and delay flip-flops held a 1 in the same operating point, which the leakage keeps, so they drew nothing. At tt and ff the operating point put a 1 in every flip-flop, and the retimer drew 32 nA and 75 nA. The state in SLEEP is whatever the last burst left, so a held 0 can float at any corner. The master latches now have clocked keepers, and the retimer draws 0.094 µA at ss.

**Unclocked keeper too strong.** A first keeper was a weak inverter (0.42/0.6 µm) from `_m2` straight back onto `_m1`, which needs only two devices a flip-flop. At ss, in a deck of the retimer alone with kit buffers on its inputs and clocks, flip-flop a0 never captured a 1. The minimum PMOS pass gate and the NMOS pass gate, which passes a high level weakly, could not pull the node past the inverter's threshold against the keeper's NMOS. The keeper is now clocked, so it is off while the master is written.
