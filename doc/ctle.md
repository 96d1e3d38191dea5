# Termination and CTLE

The receiver input is a 100 Ω termination (rx_term) followed by a two-stage, source-degenerated CTLE (ctle) that drives the eight slicers and the wake detector. The CTLE takes its 50 µA reference from bias (see DCO, start path and clock buffers, Bias). The figures come from ngspice on the schematic at tt (1.8 V, 25 °C), ss (1.71 V, 105 °C, res and cap high) and ff (1.89 V, 0 °C, res and cap low).

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| rx_term | rxp, rxn | in | Pads |
| rx_term | vcm | | Centre tap |
| ctle | inp, inn | in | From the pads, common mode 1.2 V |
| ctle | outp, outn | out | To the slicers and the wake detector |
| ctle | en | in | High to run, low turns every tail off |
| ctle | cal | in | High turns off the first stage's tails only |
| ctle | code3 to code0 | in | Peaking code, 15 for the most peaking |
| ctle | ib | in | 50 µA from bias, into a diode inside the CTLE |

Both blocks also have vss, and the CTLE has vdd.

## Results

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Peaking at 1 GHz over DC, code 15 (at least 14 dB at ss) | | 22.96 dB | | ctle_ac, CI run of commit 13b039a |
| Peaking at 1 GHz over DC, code 0 (at most 3 dB at ss) | | 1.14 dB | | ctle_ac, CI run of commit 13b039a |
| DC gain, code 15 and code 0 | | −9.66 dB, 8.06 dB | | ctle_ac, `signoff sim`, tree d5918ab |
| Output common mode (cal high) | 1.48 V (1.47 V) | 1.39 V (1.38 V) | 1.55 V (1.54 V) | operating point |
| CTLE current, bias excluded | 1.59 mA | 1.33 mA | 2.01 mA | operating point |
| CTLE current with en low | 1.0 nA | 10 nA | 2.5 nA | operating point |
| First-stage offset at the slicer inputs, code 15, sigma | 2.3 mV | 2.2 mV | 2.4 mV | `make ctle-offset`, 12 samples, tree ae53929 |
| Termination leg resistance | 50.2 Ω | 66.8 Ω | 37.2 Ω | operating point |

## Running the benches

`signoff sim signoff/rudi.toml ctle_ac --corner ss` prints `peaking_top_db` and `peaking_bottom_db`, the gain from the pads to the outputs at 1 GHz over that at 1 MHz, for codes 15 and 0. `make ctle-offset` runs the mismatch bench at tt, ss and ff outside CI (about 4 CPU minutes a corner), and `make offset-record` collects its samples into `benches/offset_record.txt`.

## Termination

Each leg is one `res_generic_po` of w = 8 µm and l = 6.2 µm. The kit model of this resistor has no head term, so the two heads are added through the model's `r` parameter as 2 rcp1/23 (23 contacts across each head). The centre tap goes only to a 34 µm × 34 µm `cap_mim_m3_1`, so the transmitter sets the common mode at the pads.

## CTLE

Each stage is an NMOS pair with `res_high_po` loads and one tail on each side. The tails mirror the ib diode and are switched at their sources, with a matching always-on switch in the diode. Between the two sources of a stage, the fixed resistor Rf alone sets the degeneration at code 15, and the fixed MIM capacitor C0 gives code 0 a small zero. Four binary-weighted resistor legs, each a poly resistor split around an NMOS switch, are switched in when their code bit is 0. Four binary-weighted pairs of MIM capacitors from each source to ground are switched in when their code bit is 1.

A higher code raises the degeneration, lowers the DC gain and moves the zero down, while the gain at 1 GHz stays roughly constant. Both stages take the same code. With cal high only the second stage's offset reaches the slicers, where the offset calibration trims it.

The loads hold the drop near 0.32 V at tt, and the pair runs at gm/ID of about 13, so a stage's high-frequency gain is close to 4. The tails use L = 0.35 µm, which balances the gate area that the 50 µA reference must charge at turn-on against the current mismatch that the degeneration turns into offset. At ss the tails keep at least 0.19 V above Vdsat.

| Device | Stage 1 | Stage 2 |
|---|---|---|
| Input pair (each side) | 36/0.15 µm, nf = 4 | 44/0.15 µm, nf = 4 |
| Current and gm a side at tt | 337 µA, 4.7 mS | 457 µA, 6.2 mS |
| Load (`res_high_po`, w = 4 µm) | 900 Ω | 700 Ω |
| Tail (each side) | 13 units of 2.1/0.35 µm | 17 units of 2.1/0.35 µm |
| Rf | 2.46 kΩ | 1.92 kΩ |
| Resistor legs, bit 0 to bit 3 | 9.07, 4.54, 2.27, 1.13 kΩ | 7.07, 3.54, 1.77, 0.88 kΩ |
| C0 (between the sources) | 150 fF | 193 fF |
| Capacitor pairs to ground, bit 0 to bit 3 | 20, 40, 80, 160 fF a side | 26, 52, 104, 208 fF a side |

`benches/ctle_ac.sp` drives the pads from 50 Ω a side through rx_term and loads each output with eight slicers in reset, one wakedet and 22.5 fF of wire. In that circuit the peaking rises monotonically over all 16 codes at every corner.

| Code | Peaking, ss | Peaking, tt | Peaking, ff | DC gain, tt |
|---|---|---|---|---|
| 0 | 1.3 dB | 0.6 dB | 0.1 dB | 7.5 dB |
| 4 | 4.3 dB | 2.9 dB | 1.7 dB | 5.2 dB |
| 8 | 8.5 dB | 6.7 dB | 4.9 dB | 2.0 dB |
| 12 | 15.1 dB | 13.2 dB | 10.9 dB | −3.2 dB |
| 15 | 22.8 dB | 21.3 dB | 19.2 dB | −10.1 dB |

A transient check sent 140 bits from the bench transmitter through a channel into the CTLE with 80.5 fF on each output. The eye over bits 20 to 129 has no noise or mismatch, and the output limits at about 1.2 Vppd, so the eye checks the equalisation and is not a margin.

| Channel, corner, code | Eye height | Eye width |
|---|---|---|
| long, ss, 9 | 701 mV | 0.88 UI |
| long, ss, 12 | 534 mV | 0.74 UI |
| long, ss, 15 | 256 mV | 0.70 UI |
| long, tt, 12 | 455 mV | 0.82 UI |
| long, ff, 12 | 358 mV | 0.90 UI |
| short, tt, 4 | 1144 mV | 0.88 UI |

## Offset

The first stage's offset reaches the slicers untrimmed. `ctle_offset` (benches/ctle_offset.sp) drives the pads from a balanced source, loads the CTLE as ctle_ac does, and for codes 0, 12 and 15 takes the first stage's offset as the output difference with cal low less that with cal high. It prints `first_stage_codeN_mv` and `cal_residual_codeN_mv`. The table gives sample sigmas of the signed values.

| Offset at the slicer inputs (12 samples) | tt | ss | ff |
|---|---|---|---|
| First stage, code 0, sigma (largest) | 6.7 mV (11.9 mV) | 7.1 mV (12.6 mV) | 7.4 mV (12.9 mV) |
| First stage, code 12, sigma (largest) | 3.2 mV (6.2 mV) | 3.2 mV (5.8 mV) | 3.5 mV (6.6 mV) |
| First stage, code 15, sigma (largest) | 2.3 mV (4.5 mV) | 2.2 mV (4.6 mV) | 2.4 mV (5.0 mV) |
| Second stage with cal high, code 12, sigma (largest) | 3.5 mV (5.7 mV) | 3.7 mV (6.3 mV) | 3.7 mV (6.2 mV) |

These are the ctle_offset runs of tree ae53929 (`make ctle-offset`), as recorded in `benches/offset_record.txt`. The vertical margin budget of RUDI receiver slice architecture, Budgets, allows 8 mV (3 sigma) at ss. Code 15 gives 6.7 mV, and code 12 gives 9.6 to 10.5 mV, above the budget, though the eye at the CTLE output is far larger than that budget assumes.

## Fault

`tests/faults/ctle_degeneration_bit.patch` drives the bit-3 resistor legs from code3 in place of codeb3. On a patched copy ctle_ac at ss printed 9.3 dB of peaking at code 15 and 5.6 dB at code 0, failing both rows.
