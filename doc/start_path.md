# Start path

The start path turns the first data transition of a burst into the start edge of the ring. The wake detector (wakedet) watches the CTLE outputs and latches fire on the first upward zero crossing after arm is asserted. The start-delay line (start_delay) delays the rising edge of fire by a programmable time and drives the start input of dco_ring. You choose the delay code so that the first data clock edges land at the eye centre. start_cal in the logic searches it on training bursts and then tracks temperature with one step at most per burst.

Both blocks are schematics in spice/wakedet.sp and spice/start_delay.sp. All figures below come from schematic simulations in ngspice 45 with the corner headers of the lane (tt 1.8 V 25 °C, ss 1.71 V 105 °C with res and cap high, ff 1.89 V 0 °C with res and cap low). The block testbenches that made them are not part of the repository yet, and no mismatch run was made for either block.

## Wake detector

### Design

The detector is a continuous-time comparator followed by a set-reset latch. Three resistively loaded NMOS differential pairs amplify the CTLE outputs. The third stage has a larger load drop, which brings its common mode down to about 1.3 V so that the fourth stage can swing low. The fourth stage is an NMOS pair with a PMOS mirror load and gives one rail-to-rail output (o4). o4 drives the set stack of the latch gate directly, without an inverter between them, because each logic stage cost about 35 ps at ss.

The latch computes fire = force + arm · (o4 + fire). A weak keeper holds fire_b high while the detector waits, so the set stack does not have to fight a full pull-up network while o4 rises. arm low clears fire unless force is high. force high sets fire whatever the state of arm and of the input, and when force falls with arm high, fire stays latched.

Once fire is latched, switches in the sources of all four tails open, so the comparator draws only leakage and ignores later data. The tail switches are driven from an inverter on fire to keep their gate load off fire_b. The comparator runs whenever the bias is on and fire is low, so it has settled on the idle level well before arm rises.

ib takes 50 µA from the bias block into a diode NMOS (4/0.5 µm). The tails are 4, 4, 4 and 6 copies of that diode (200, 200, 200 and 300 µA at tt).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | in | CTLE outputs, common mode 1.3 to 1.6 V |
| arm | in | High to arm, low clears fire |
| force | in | High raises fire without data (training) |
| fire | out | Latched detection, drives start_delay in |
| ib | in | 50 µA bias current sourced by the bias block |

### Behaviour

| arm | force | Input | fire |
|---|---|---|---|
| low | low | any | low |
| any | high | any | high |
| high | low | inp − inn crosses above zero | rises and stays high until arm falls |
| high | low | idle (inp − inn at least 50 mV below zero) | stays low |

Note that if inp − inn is already positive when arm rises, fire rises at once. The line idles at a steady 0, so this does not happen in normal operation.

### Main devices

| Devices | Size (µm) | Reason |
|---|---|---|
| Input pair | 6/0.15 | Gain, at about 4 fF of CTLE load |
| Stage 1 and 2 loads | res_high_po 0.35 × 2.5 (3.45 kΩ) | 0.35 V drop keeps the next pair in saturation |
| Stage 3 loads | res_high_po 0.35 × 4 (4.9 kΩ) | 0.5 V drop sets a low common mode for stage 4 |
| Stage 2, 3 and 4 pairs | 3/0.15, 2/0.15, 2/0.15 | Light load on the stage before |
| Mirror | 4/0.15 PMOS | Keeps the mirror pole high |
| Set stack | 3.5/0.15, two high | Pulls fire_b down fast |
| Keeper | 0.42/0.3 PMOS | Loses to the set stack at once |
| Output | 5/0.15 PMOS, 0.42/0.15 NMOS | Rising fire is the timed edge |

### Results

Latency is measured from the zero crossing of inp − inn at the detector pins to fire crossing vdd/2. The input is a differential PWL source with 60 ps edges behind 700 Ω per side (the CTLE load resistors), with 48 fF of slicer inputs and a 20 fF wire estimate on each input. fire drives a start_delay instance and a 10 fF wire estimate. ib comes from the bias block, which gives 50 µA at tt, 41 µA at ss and 63 µA at ff. Steps start from the −50 mV idle level. Pulses are 300 ps wide at half height and start from −60 mV, or from −200 mV for the deep cases, which stand for a long run of zeros at a high CTLE DC gain.

Run wd_cases (schematic), latency in ps:

| Input | tt | ss | ff |
|---|---|---|---|
| Step to +5 mV | 288 | 367 | 211 |
| Step to +10 mV | 232 | 297 | 178 |
| Step to +20 mV | 198 | 253 | 155 |
| Step to +40 mV | 174 | 222 | 138 |
| Pulse to +30 mV from −60 mV | 184 | 235 | 145 |
| Pulse to +30 mV from −200 mV | 186 | 238 | 146 |
| Pulse to +45 mV from −200 mV | 175 | 223 | 138 |

The first real edge peaks at 30 to 45 mV on the long channel. Over that range the latency changes by 11 ps at tt, 15 ps at ss and 8 ps at ff, which is within the 15 ps budget for the latency spread. The same run gives the following checks at every corner.

| Check | Result |
|---|---|
| fire with arm high and a steady −50 mV input for 7 ns | stays below 11 mV |
| arm falling | clears fire within 0.55 ns of the arm source edge, kit buffer included |
| force with arm low | raises fire, and fire falls when force falls |
| Input common mode 1.3 V and 1.6 V (ss, pulse to +30 mV) | 235 ps and 234 ps |
| Latency at 35 °C (tt, pulse to +30 mV) | 185 ps, 1.3 ps above 25 °C |

Run wd_turnon (schematic) enables the bias block with arm low. The comparator current is within 0.2% of its final value 10 ns after en at ss, and fire stays low.

Run wd_cin (schematic, ac at 1 GHz with the input at the idle level) gives 4.3 fF per input at tt and ss and 4.4 fF at ff.

| Supply current | tt | ss | ff |
|---|---|---|---|
| Waiting for an edge (mA) | 0.70 | 0.57 | 0.90 |
| After fire (µA) | 4 to 6 | 8 to 11 | 3 to 4 |

These currents exclude the 50 µA of ib. The detector draws its waiting current from the time the bias is enabled until fire is latched, so it costs nothing during RUN.

### Limits

The latency exceeds 250 ps at ss for steps of 20 mV and less (253 ps at +20 mV). The preamplifier needs about 70 ps at ss to carry the crossing to its third stage, and a smaller overdrive leaves the fourth stage only partly switched. The lane characterisation on the real preamble gives the latency that start_cal relies on. The input offset was not simulated. It must stay well inside the 50 mV idle margin and the 30 mV first-edge peak.

## Start-delay line

### Design

The line is a chain of eight delay stages between an input gate and an output driver. In each stage a driver inverter (1.4/0.15 NMOS, 2.8/0.15 PMOS) charges a loaded node x, and a light restoring inverter passes the edge on. A rising in makes every x node fall, so only the NMOS of each driver times the delay. The PMOS side only has to recharge the load for a falling in.

Each x node carries a fixed load of 6 units and a set of switched units. A unit is a 0.84/0.15 PMOS switch in series with a 1 × 1 µm NMOS gate capacitor. The MOS gate load tracks the oxide of the driver, so the step changes less across corners than with MIM units. A MIM unit varies by 1.37 to 1.75 times between the ss and ff corners in the PDK parameters, and the step ratio between ss and ff must stay under 2.5 to meet both the step and the span limit. The fixed load keeps each stage in the range where delay grows linearly with load.

code6..code4 are decoded to seven thermometer selects, and stage k (k = 1 to 7) carries segment k. code3..code0 switch 8, 4, 2 and 1 units on stage 8. A segment holds 15.5 units rather than 16 because a loaded stage also slows the following stage through its slower edge. Every select is driven by the same inverter (1/0.15 NMOS), to avoid a spread in segment weight when the switch gates kick as x falls.

The delay therefore grows by one unit per code, and it is monotonic by construction at the segment boundaries. A NAND with en gates the input, so en low holds out low whatever in does. All of the line is static CMOS and draws only leakage between edges. A falling in propagates to out as well, so the stop sequence can close the start gate.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in | in | fire from wakedet |
| out | out | start of dco_ring |
| code6..code0 | in | Delay code, code0 is the LSB |
| en | in | Low holds out low |

### Results

The testbench drives in, en and the codes through kit standard cells (sky130_fd_sc_hd__buf_2 and buf_1). out is loaded with 5 fF for the ring start input and 12 fF for an 80 µm wire. Delay is measured between in and out at vdd/2.

Run sd_codes (schematic), rising delay in ps:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 1498 | 1966 | 1213 |
| 1 | 1507 | 1978 | 1220 |
| 2 | 1516 | 1991 | 1227 |
| 63 | 2163 | 2897 | 1767 |
| 64 | 2173 | 2910 | 1775 |
| 126 | 2827 | 3826 | 2321 |
| 127 | 2838 | 3842 | 2331 |
| Span, code 127 − code 0 | 1340 | 1876 | 1118 |
| Mean step | 10.5 | 14.8 | 8.8 |

Run sd_sweep_ss (schematic) steps through all 128 codes at ss. The delay is monotonic, and the step lies between 12.4 and 16.1 ps. The largest steps are at the upper codes of the binary group, where the stage 8 node is most heavily loaded.

| Check | tt | ss | ff |
|---|---|---|---|
| Falling delay, code 0 to 127 (ns) | 1.47 to 1.62 | 1.87 to 2.21 | 1.18 to 1.32 |
| Static current (nA) | 4 to 7 | 30 to 59 | 13 to 22 |

Run sd_ring (schematic) replaces the 5 fF estimate with a dco_ring instance fed by dco_dac at band 8 and code 512. The delay at codes 0, 64 and 127 falls by 5 to 7 ps at every corner, and the span does not change.

With en low and in pulsed, out stays at 0 V (tt). Run sd_tt35 (schematic) repeats codes 0, 64 and 127 at 35 °C on the tt models. The delay rises by 10, 28 and 45 ps over the 10 °C.

### Limits

The span at ff is 1118 ps against the 1 ns limit, and the largest step at ss is 16.1 ps against 20 ps. At ff the step lies between 7.2 and 9.7 ps over codes 0 to 17 and at every segment boundary (run sd_bounds_ff, schematic). Mismatch between the stage drivers can move a segment weight by an estimated 1 to 2% (2 to 3 ps at ff). Monotonicity under mismatch rests on the 8 ps boundary step at ff and has not been simulated.

## Design notes

**Slow first wakedet.** The first cut took 412 ps at tt on a 20 mV step. The preamplifier crossed in 60 ps, but a skewed inverter, a second inverter and the latch gate followed the mirror stage, and the skewed inverter had its weak device on the timed edge. o4 now drives the set stack directly, and the latency fell to 247 ps at tt.

**Latch fought its set.** The latch gate had a complementary pull-up with a PMOS gated by o4, which stayed on while o4 rose slowly and fought the set stack. A weak keeper replaced that network. The latency on the 30 mV pulse at ss fell from 279 ps to 252 ps.

**More gain was slower.** Larger loads and wider pairs raised the preamplifier gain, but at the −50 mV idle level the second and third stages went deep into saturation and took longer to recover. That change was reverted, and only the input pair was widened (3 to 6 µm), which gave 236 ps at ss.

**Bias line pass gate.** The comparator was first turned off by an NMOS pass on the tail gate line. At the 0.93 V diode level it had almost no overdrive, so the line was still 12 mV short 30 ns after the bias was enabled at ss. The tails are now switched at their sources, and a matching switch sits under the diode. The diode and tail unit went from 2 to 4 µm, which lowers the diode level to 0.85 to 0.88 V. The comparator current now settles within 10 ns at ss.

**Tail switch load on fire_b.** The source switches were first driven from fire_b, which added about 45 fF to that node and 70 ps to every latency. An inverter on fire drives them now, because their turn-off edge is not timed.

**Heavy segments.** With 16 units per segment, the step at the segment boundaries was 25 to 27 ps at ss. A loaded stage also slows the next stage through its slower edge, so a segment weighed about 17 binary units. A segment now holds 15.5 units, and the boundary steps are 12.4 to 12.8 ps at ss and 7.8 to 8.0 ps at ff.

**Uneven segments.** The segment weights spread by 13 ps at ss. A switch gate kicks when its stage falls, and the decoder gates held their outputs with different stack heights, so the gates moved by different amounts. Every select is now driven by the same inverter, and the segment weights agree within 0.4 ps.
