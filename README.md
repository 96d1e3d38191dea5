# RUDI

RUDI is a rapid-on/off 2 Gb/s NRZ receiver slice on SKY130 for the SerDes ports of a network-switch chip, from the pad to a 16-bit word at 125 MHz. It sleeps between bursts with its signal path and clocks off and only a small reference core alive, and keeps its DCO code, start-delay code and slicer trims in registers. A wake request warms up the bias and the CTLE, and the first transition of the burst releases a held quarter-rate ring oscillator through a calibrated start-delay line. The first sampling edges then land near the eye centre before any loop has acted, so the lane carries data again within tens of nanoseconds of waking.

```
 rxp/rxn ─ rx_term ─ ctle (2 stages) ─┬─ 4 data slicers ─ retimer ─ dat[7:0] ─┐
                                      ├─ 4 edge slicers ─ retimer ─ edg[7:0] ─┼─ logic: 8:16, CDR, PRBS7
                                      └─ wakedet ─ start_delay ─┐             │
 bias ─ ctle, wakedet, dco_dac              dco_dac ─ dco_ring ─┴─ clkbuf ────┘ (clk_div, 250 MHz)
```

## Results

Every figure below comes from ngspice on the schematic, with junction areas and estimated wire loads. No block is drawn yet, and the link model does not exist yet, so no figure comes from an extracted layout or the model. The lane figures are from one burst of 160 UI each, of which bits 40 to 127 (88 bits) are compared, so they prove no error rate.

| Figure | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| Long channel loss at 1 GHz | at least 14 dB | 14.42 dB | | | channels, `signoff sim` at tt (bench model) |
| Short channel loss at 1 GHz | at least 4 dB | 4.23 dB | | | channels, `signoff sim` at tt (bench model) |
| CTLE peaking at 1 GHz, code 15 | at least 14 dB at ss | | 22.62 dB | | ctle_ac, `signoff sim` at ss |
| CTLE peaking at 1 GHz, code 0 | at most 3 dB at ss | | 1.14 dB | | ctle_ac, `signoff sim` at ss |
| PRBS7 bits 40 to 127 matched, long channel | 88 bits | 88 | 88 | 88 | lane_long |
| PRBS7 bits 40 to 127 matched, short channel | 88 bits at tt | 88 | | | lane_short |
| First UI from which every bit matches, long channel (stretch) | at most 24 UI | 6 | 8 | 6 | lane_long |
| Eye height at the slicer inputs, long channel | at least 60 mV at ss | 513 mV | 638 mV | 334 mV | lane_long |
| Eye width at the slicer inputs, long channel | at least 0.40 UI at ss | 0.92 UI | 0.90 UI | 0.84 UI | lane_long |
| Active energy of the analog blocks | at most 25 pJ/bit at tt | 3.30 pJ/bit | 2.82 pJ/bit | 3.99 pJ/bit | lane_long |
| Sampling phase at bits 40 and 127 | | −0.08, −0.02 UI | −0.10, +0.02 UI | −0.07, −0.01 UI | lane_long |

The tt figures of lane_long come from `signoff sim signoff/rudi.toml lane_long --corner tt`. The ss and ff figures of lane_long and the tt figures of lane_short come from `bash benches/lane.sh` run directly with the model headers that signoff writes for those corners. CI makes all of them again in `make check`. The slicer offset, sleep power, jitter tolerance, the model's agreement, and the logic's bench and flow are not built yet, and `signoff/pending` lists them with every other open item.

![Eye at the slicer inputs, lane_long at tt](doc/plots/eye_long_tt.png)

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
