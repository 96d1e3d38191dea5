# Link model characterisation

The link model runs the lane bit by bit from a parameter file of one corner. `benches/characterise.py` measures that file on the transistor schematics at the bench's own corner, in one pass with no training rounds on transistors, and trains the Verilated logic on it. Every lane bench and link_model characterise their corner themselves, and no bench reads what another bench's run wrote.

## Running it

The characterisation is the first part of lane_long, lane_short and link_model (`benches/lane.sh`). `make params` runs link_model at tt, ss and ff and copies each run's `params_mismatch.txt` to `model/params/CORNER.txt` behind a first line that names the command, the corner and the tree. Those committed files serve the logic bench, start_model and ring_stop.

```
make
signoff sim signoff/rudi.toml link_model --corner tt
make params
```

## The pass

1. **Corner records**, two branches at once. The DCO branch runs the DAC survey (a start at band 7, code 512, whose held DAC current scales to every band) and then one stepped run on the DCO path: code 512 of the band nearest 500 MHz, codes 0, 512 and 1023 of that band and the bands either side, and code 512 of the reset band 7 and of every band that the logic's band search can try. The other branch runs the AC responses, the noise, the nominal trim run and the receiver in SLEEP.
2. **Frequency-only training.** `rudi_lane train --freq-only` (link_model: `rudi_link`) runs FREQ on `params_first.txt`, which has no start records yet, and gives a band and code.
3. **Aim.** One start on the DCO path at that code, then 16 codes away after 14 ns, gives the local slope, and the code where the ring holds 500 MHz is placed from it. The DCO records are read 7 ns after a jump, so FREQ on them lands up to about ten codes from that code.
4. **Points and start path**, at once. The DCO path is started from its own operating point at every code within two of the aimed code, and each frequency is read from 12 to 18 ns after its first ck_d0 edge. The start path runs at the aimed code and at start-delay codes 64, 0 and 127, which are fixed here and never chosen by the training, in one ngspice run of three starts.
5. **Frequency-only training again** on `params_points.txt`, which adds the measured points, must end on one of them. Its band and code are given to the full training.
6. **Full training.** `rudi_lane train --dco-band B --dco-code C` on `params.txt` runs OFFSET and START from that band and code, with FREQ cancelled, so FREQ never runs on the full file. The bench fails unless the held code stays on a measured point through every training burst (`dco_code_min`, `dco_code_max`).

On the model the held code moved by one code at most through training at tt, ss and ff, and during a burst the DCO ran within five codes of it. The codes between the measured points and the aim and record points are interpolated.

## Decks

Every deck includes the corner header, the netlist and the hierarchy files that signoff supplies, and drives every logic input through a kit standard cell. Every deck that times the ring integrates trapezoidally with a largest step of 10 ps (see Ring timing in transistor decks).

| Deck | Contents | Analysis |
|---|---|---|
| `ac_CHANNEL` | Transmitter source (50 Ω a side, 1.2 V common mode), the channel, rx_term, bias and the CTLE loaded by the slicer bank with its clocks low, wakedet and 22.5 fF of wire on each output | For each code an operating point at a steady 0, then `ac lin 257 0 8G` |
| `noise` | As `ac_CHANNEL` at the chosen code | `.noise` of v(outp, outn) from 1 MHz to 20 GHz, without KLU |
| `dco_temp`, `dco_records`, `dco_aim`, `dco_points` | The DCO path of `benches/dco_path.py`: bias, the CTLE and wakedet as bias loads, start_delay, DAC, ring and clkbuf with loaded clocks, one supply | One start through the wakedet input at 4 ns, then the codes stepped (`dco_records`, `dco_aim`) or each code from its own operating point (`dco_points`) |
| `start_path` | Transmitter with the preamble and PRBS7, the channel, rx_term, bias, the CTLE at its code, wakedet, start_delay, DAC, ring, clkbuf and the slicer bank on the real clocks, with the top's wires, but no retimers | Three starts from their operating points, en_clk at 1 ns and arm at 2 ns. The first runs past bit 127 at the slicer inputs and the ring's 40th cycle, the others stop just after the first ck_d0 edge. |
| `offset/slicer_trim` | `benches/slicer_trim.sp`, one slicer without mismatch | Gear, as every slicer deck |
| `sleep_power` | The whole receiver with every enable low and the codes held | 2 ns |

The start path holds the slicer bank because the slicers' held clocks before the start and their kickback once the clocks run moved the first crossing, the start latency and the eye centre by 10 to 20 ps each against a capacitor of the bank's input capacitance with the clocks low.

## Records

| Record | How it is measured |
|---|---|
| `corner`, `vdd`, `temp`, `ui` | From the corner that signoff gives the run |
| `pulse CHANNEL CODE ...`, `baseline CHANNEL CODE` | `rudi_measure pulse` on the AC response at each code, for a 2 V open-circuit trapezoid one UI long with 60 ps edges, scaled by the code's large-signal gain, and the steady-0 level at the slicer inputs |
| `slicer_noise_rms` | Output noise at the slicer inputs of the bench's channel from 1 MHz to 20 GHz (the slicer's own noise is not in it) |
| `slicer_trim_step`, `slicer_trim_range` | `rudi_measure thresholds` on the nominal trim run |
| `slicer_offset_sigma`, `ctle_offset_sigma` | 0 in the lane benches' `params.txt`, whose lane has no mismatch. In `params_mismatch.txt` they come from `benches/offset_record.txt`, a committed record of the 12-sample runs of `make slicer-offset ctle-offset offset-record`, not from this bench's run |
| `dco BAND CODE HZ` | The DCO records, the aim and the points. The start path's point is the first `dco` record of the full file. |
| `dco_supply_ppm_per_mv`, `dco_temp_ppm_per_c`, `start_slope_ps_per_c` | link_model only: two more starts of `dco_records`, 10 °C away and 10 mV higher. The lane benches leave them out, and the model then refuses any supply or temperature but the corner's. |
| `start_latency CHANNEL CODE SD` | `rudi_measure start-latency` in each start of `start_path`: the first upward zero crossing of v(ctlep, ctlen) after 3 ns to the first rising edge of ck_d0. The model interpolates between the three codes. |
| `start_crossing CHANNEL CODE` | That crossing less the instant the wake edge leaves the transmitter. The three starts must agree within 1 ps. |
| `start_cycle` | `rudi_measure ring-cycles` on ck_d0 of the first start: each of the 40 periods times the frequency over the same window after the first edge as the points |
| `ctle_delay CHANNEL CODE` | `rudi_measure eye-shift` on v(ctlep, ctlen) of the first start over bits 40 to 127 against the pulse superposition |
| `power_active` | Supply power of the first start over one ring cycle from 1 ns after the first ck_d0 edge, without the retimers. lane_long gives the burst estimate its lane's own power instead. |
| `power_sleep` | The receiver in SLEEP, averaged over the second half of 2 ns |
| `warmup` | The logic's default warm-up of 24 ns |

A scalar record is written under a comment that names its source, and the writer refuses a file while any record is missing.

## Failures met

**FREQ landed away from 500 MHz.** The first one-pass flow measured the trained code and its neighbours after FREQ on the DCO records. The records are read shortly after code jumps, and linear interpolation over 512 codes put FREQ at band 8 code 566 at tt, where the ring ran at 499.01 MHz, ten codes below the code that holds 500 MHz. The aim run now places that code before any point is measured.

**Stepped points off by up to 700 ppm.** One-code steps read 4 ns after each step scattered by about ±200 ppm, and a point read after a six-code jump across the carry into code 576 was 700 ppm low, so the model drifted 0.06 UI later than the lane from bit 40 to 127. After a major carry the DAC relaxes for about 18 ns. Each point now starts from its own operating point, as the lane does.

**Start path without slicers.** With the slicer bank replaced by its input capacitance (55.4 fF a side at tt, clocks low), the lane's first crossing came 19 ps later, its start latency 19 ps longer and its eye 12.5 ps later than the start path predicted, and the model phase error was 0.049 UI. Before the start half of the lane's slicer clocks are held high, and once the clocks run the slicers kick back into the CTLE. The start path now holds the slicer bank on the real clocks.
