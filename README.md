# RUDI

RUDI is a rapid-on/off 2 Gb/s NRZ receiver slice on SKY130 for the SerDes ports of a network-switch chip, from the pad to a 16-bit word at 125 MHz. It sleeps between bursts with its signal path and clocks off and only a small reference core alive, and keeps its DCO code, start-delay code and slicer trims in registers. A wake request warms up the bias and the CTLE, and the first transition of the burst releases a held quarter-rate ring oscillator through a calibrated start-delay line. The first sampling edges then land near the eye centre before any loop has acted, so the lane carries data again within tens of nanoseconds of waking.

```
 rxp/rxn ─ rx_term ─ ctle (2 stages) ─┬─ 4 data slicers ─ retimer ─ dat[7:0] ─┐
                                      ├─ 4 edge slicers ─ retimer ─ edg[7:0] ─┼─ logic: 8:16, CDR, PRBS7
                                      └─ wakedet ─ start_delay ─┐             │
 bias ─ ctle, wakedet, dco_dac              dco_dac ─ dco_ring ─┴─ clkbuf ────┘ (clk_div, 250 MHz)
```

## Results

Every figure below is from ngspice on the schematic, with junction areas and estimated wire loads, except those marked as model estimates. No block is drawn yet, so no figure comes from an extracted layout. A lane figure is from one burst, of which bits 40 to 127 (88 bits) are compared, so it proves no error rate.

The wake from SLEEP is shown by the sleep bench at tt and ff, and by the trained lane_long at tt started from SLEEP (88 of 88 bits, `make lane_sleep`). At ss the DAC output current needs about 26 to 31 ns to come within 75 ppm of its settled value, against the 24 ns warm-up, so at ss the wake is designed but not yet shown within its budget.

Unless a row says otherwise, the figures come from the CI run of commit 9109b9e (`bash .ci/run` on a clean clone, which runs `signoff run signoff/rudi.toml`). Runs marked (fix) are `signoff sim signoff/rudi.toml BENCH --corner C` on commit 6ad046f, which starts the lane deck with the ring held (see the lane note).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Long channel loss at 1 GHz | at least 14 dB | 14.42 dB | | | channels (bench model) |
| Short channel loss at 1 GHz | at least 4 dB | 4.23 dB | | | channels (bench model) |
| CTLE peaking at 1 GHz, code 15 | at least 14 dB at ss | | 22.62 dB | | ctle_ac |
| CTLE peaking at 1 GHz, code 0 | at most 3 dB at ss | | 1.14 dB | | ctle_ac |
| PRBS7 bits 40 to 127 matched, long channel | 88 bits | 88 (fix) | 88 | 88 | lane_long |
| PRBS7 bits 40 to 127 matched, short channel | 88 bits at tt | 88 | | | lane_short |
| First UI from which every bit matches, long channel (stretch) | at most 24 UI | 7 (fix) | 9 | 4 | lane_long |
| Eye at the slicer inputs, long channel | at least 60 mV and 0.40 UI at ss | 470 mV, 0.88 UI (fix) | 721 mV, 0.90 UI | 385 mV, 0.90 UI | lane_long |
| Model eye against the lane, height and width | at most 20% | 14.5%, 5.7% (fix) | 17.7%, 11.1% | 1.3%, 1.1% | lane_long (model against schematic) |
| Model sampling phase against the lane at bits 40 and 127 | at most 0.04 UI | 0.109 UI (fix) | 0.126 UI | 0.097 UI | lane_long |
| Same on the short channel | at most 0.04 UI at tt | 0.848 UI | | | lane_short |
| Active energy of the analog blocks | at most 25 pJ/bit at tt | 3.21 pJ/bit (fix) | 2.93 pJ/bit | 3.94 pJ/bit | lane_long |
| Slicer offset after trim, worst of 12 samples | at most 10 mV | 2.05 mV | 2.95 mV | 2.54 mV | slicer_offset |
| Slicer offset before trim, worst of 12 samples (stretch) | | 19.1 mV | 19.1 mV | 19.1 mV | slicer_offset |
| Sleep power with the codes held | at most 0.5 mW at tt | 0.044 mW | 0.184 mW | 0.054 mW | sleep |
| Warm-up from SLEEP, DAC current within 75 ppm | at most 24 ns | 19.4 ns | 26.0 ns, still settling | 15.3 ns | sleep |
| Ring frequency over 20 cycles from SLEEP against settled | at most 75 ppm | 19.3 ppm | 2.5 ppm | 11.2 ppm | sleep |
| Start latency from SLEEP against settled | at most 5 ps | 2.40 ps | 4.02 ps | 2.30 ps | sleep |
| DCO supply sensitivity, 10 mV step | at most 50 ppm/mV | 321 | 299 | 284 | dco |
| Start path temperature slope | at most 2 ps/°C | 0.09 | 0.75 | 0.004 | dco |
| Jitter tolerance at 1 MHz, ±200 ppm (model estimate, BER 1e-12, 0.02 UI rms random jitter) | at least 0.3 UIpp | 0.812 UIpp (144000 bits, fix) | 0.775 UIpp (132000 bits) | 0.825 UIpp (144000 bits) | link_model |
| Energy per bit at 1% utilisation over active (stretch, model on transistor powers) | at most 3 | 1.72 (fix) | 4.15 | 1.72 | link_model |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 10, 0 | 0, 28, 0 (on model/params of tt, ss and ff) | | | logic_bench, `signoff sim` on commit 6ad046f with the parameter files |

The slicer_offset figures are each the worst of 12 mismatch samples, with the slicer's decision memory included. The dco bench reads 280 to 460 ppm/mV from a 10 mV supply step, while two settled runs of the same path at 1.79 and 1.81 V give about 20 to 28 ppm/mV (see the DCO note), so that row stays open until the bench measures the settled value. Every open item, with its reason, is in `signoff/pending`.

## CI time

Each figure is the CPU time of one bench run in the CI run of commit 9109b9e (ngspice and the tools it calls, one thread a run): lane_long 27 to 34 CPU minutes a corner, lane_short 30, link_model about 20 a corner, dco and sleep 5 to 12 a corner, slicer_offset about 40 for 36 samples, logic_bench about 1.5, ctle_ac and channels under a minute. That is about 250 CPU minutes, over the 150 planned, and the whole of `.ci/run` took 50 minutes on 8 cores, with other runs sharing the machine. The DCO records that the lane and link_model benches characterise are the largest part, and the cut is an open item.

## Use

You need the sign-off tool `signoff`, ngspice 45, g++, Verilator, Icarus Verilog, Yosys and Python 3 with NumPy, with the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds `rudi_measure`, the link model tools `rudi_link` and `rudi_lane`, the Verilated logic and the logic bench |
| `make test` | runs the g++ tests of the measurements and the model, and the channel pulse test |
| `make rtl` | lints and synthesises the logic, and runs the Icarus reset test and the directed testbenches |
| `make check` | all of the above, then `signoff run signoff/rudi.toml`, then prints `signoff/pending` |
| `make lane` | runs `lane_long` at tt |
| `make params` | runs `link_model` at tt, ss and ff and writes the model's parameter files `model/params/*.txt` |
| `make lane_sleep` | runs the trained `lane_long` at tt started from SLEEP, outside CI |
| `make dco_table`, `make crossed` | the full DCO table, and the crossed-corner runs, outside CI |
| `make slicer-offset`, `make ctle-offset`, `make slicer-trim`, `make lane-offset`, `make offset-record` | the offset runs, outside CI |
| `make plots`, `make model-plots` | the plots of the documents (need matplotlib) |

`make check` is the test command, and CI runs it through `.ci/run`.

## Documents

| Document | Contents |
|---|---|
| doc/lane.md | the lane bench, link_model, the trained codes and the run from SLEEP |
| doc/channels.md | the channel models and the bench transmitter |
| doc/ctle.md | termination, CTLE and its offset |
| doc/start_path.md | wake detector and start-delay line |
| doc/dco.md | bias, DCO current DAC, ring, clock buffers, and the dco and sleep benches |
| doc/slicer.md | slicers, slicer bank, retimer and the offset benches |
| doc/logic.md | the logic, its registers, sequences, calibrations and checks |
| doc/model.md | the link model and the logic bench |
| doc/model_characterisation.md | the characterisation that feeds the model |
| doc/measurements.md | the `rudi_measure` tool |
| doc/crossed_corners.md | the runs at the crossed corners |
| doc/design_review.rst | the review findings and the runs that cover them |
