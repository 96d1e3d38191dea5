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

The wake from SLEEP is shown by the sleep bench at tt, ss and ff, and by the trained lane_long at tt started from SLEEP, which matched 88 of 88 bits with an eye of 517.3 mV and 0.92 UI and 3.220 pJ/bit (`make lane_sleep` on the blocks and benches of commit a607be4, see the lane note).

The figures come from the CI run of commit 939472f (`.ci/run` on a clean clone, which runs `signoff run signoff/rudi.toml`). The link_model runs of `make params` on the blocks and benches of commit a607be4, which wrote the committed parameter files, gave the same jitter tolerance and burst energy.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Long channel loss at 1 GHz | at least 14 dB | 14.42 dB | | | channels (bench model) |
| Short channel loss at 1 GHz | at least 4 dB | 4.23 dB | | | channels (bench model) |
| CTLE peaking at 1 GHz, code 15 | at least 14 dB at ss | | 22.96 dB | | ctle_ac |
| CTLE peaking at 1 GHz, code 0 | at most 3 dB at ss | | 1.14 dB | | ctle_ac |
| PRBS7 bits 40 to 127 matched, long channel | 88 bits | 88 | 88 | 88 | lane_long |
| PRBS7 bits 40 to 127 matched, short channel | 88 bits at tt | 88 | | | lane_short |
| First UI from which every bit matches, long channel (stretch) | at most 24 UI | 6 | 7 | 6 | lane_long |
| Eye at the slicer inputs, long channel | at least 60 mV and 0.40 UI at ss | 517.9 mV, 0.92 UI | 768.2 mV, 0.90 UI | 382.9 mV, 0.90 UI | lane_long |
| Model eye against the lane, height and width | at most 20% | 2.5%, 0.0% | 5.0%, 1.1% | 1.3%, 1.1% | lane_long (model against schematic) |
| Model sampling phase against the lane at bits 40 and 127 | at most 0.04 UI | 0.026 UI | 0.004 UI | 0.020 UI | lane_long |
| Same on the short channel | at most 0.04 UI at tt | 0.027 UI | | | lane_short |
| Start latency of the committed parameter file against the transistors | at most 10 ps | 2.02 ps | 0.00 ps | 5.07 ps | start_model (model against schematic) |
| Active energy of the analog blocks | at most 25 pJ/bit at tt | 3.22 pJ/bit | 2.93 pJ/bit | 3.93 pJ/bit | lane_long |
| Slicer offset after trim, worst of 12 samples | at most 10 mV | 2.05 mV | 2.95 mV | 2.29 mV | slicer_offset |
| Slicer offset before trim, worst of 12 samples (stretch) | | 19.1 mV | 19.1 mV | 19.1 mV | slicer_offset |
| Sleep power with the codes held | at most 0.5 mW at tt | 0.049 mW | 0.045 mW | 0.059 mW | sleep |
| Warm-up from SLEEP, DAC current within 75 ppm | at most 24 ns | 15.7 ns | 19.8 ns | 13.2 ns | sleep |
| Ring frequency over 20 cycles from SLEEP against settled | at most 75 ppm | 28.6 ppm | 0.1 ppm | 8.2 ppm | sleep |
| Start latency from SLEEP against settled | at most 5 ps | 2.11 ps | 0.01 ps | 0.00 ps | sleep |
| DCO supply sensitivity, settled after 10 mV | at most 50 ppm/mV | 5.95 | 10.22 | 8.23 | dco |
| Start path temperature slope | at most 2 ps/°C | 0.63 | 1.56 | 1.34 | dco |
| Band 0, code 0 | oscillates | 344.6 MHz | 316.4 MHz | 400.9 MHz | dco |
| Jitter tolerance at 1 MHz, ±200 ppm (model estimate, BER 1e-12, 0.02 UI rms random jitter) | at least 0.3 UIpp | 0.838 UIpp (144000 bits) | 0.738 UIpp (132000 bits) | 0.875 UIpp (144000 bits) | link_model |
| Energy per bit at 1% utilisation over active (stretch, model on transistor powers) | at most 3 | 1.80 | 1.80 | 1.79 | link_model |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 10, 0 | 0, 28, 0 (on model/params of tt, ss and ff) | | | logic_bench |

The slicer_offset figures are each the worst of 12 mismatch samples, with the slicer's decision memory included. The dco bench also prints the frequency 12 ns after a 10 mV supply step inside its run, which shows how slowly the bias relaxes after a step. Every open item, with its reason, is in `signoff/pending`.

## CI time

Each figure is the CPU time of ngspice and the tools it calls in the CI run of commit 939472f, one thread a run. Each lane bench counts only the pieces it made itself. Per corner, lane_long and link_model together took 2524 s at tt, 1940 s at ss and 2882 s at ff, and lane_short took 1827 s at tt. dco took 549, 473 and 616 s at tt, ss and ff, sleep 240, 231 and 296 s, and start_model 97, 91 and 100 s. slicer_offset takes 15 to 19 CPU minutes for its 36 samples (track runs on a shared machine), logic_bench about 30 s after the Verilator build, and ctle_ac and channels under a minute. With the three faults (start_model at three corners, ctle_ac and logic_bench again) that is about 222 CPU minutes against the 150 planned, so the budget stays open. With the present decks the runs that the rows judge take about 138 CPU minutes alone, and `signoff/pending` gives the breakdown (`ci_cpu_time`).

`.ci/run` on a clean clone of commit 939472f, with an empty HOME, took about 60 minutes on 8 cores and ended in SIGNOFF OPEN with exit 0. The spec check failed only on its pending rows, the five flow rows (27 of 32 items passed), and the three faults were caught.

## Use

You need the sign-off tool `signoff`, ngspice 45, g++, Verilator, Icarus Verilog, Yosys and Python 3 with NumPy, with the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds `rudi_measure`, the link model tools `rudi_link` and `rudi_lane`, the Verilated logic and the logic bench |
| `make test` | runs the g++ tests of the measurements and the model, the channel pulse test and the script tests |
| `make rtl` | lints and synthesises the logic, and runs the Icarus reset test and the directed testbenches |
| `make check` | all of the above, then `signoff run signoff/rudi.toml`, then prints `signoff/pending` |
| `make lane` | runs `lane_long` at tt |
| `make params` | runs `link_model` at tt, ss and ff and writes the model's parameter files `model/params/*.txt` |
| `make lane_sleep` | runs the trained `lane_long` at tt started from SLEEP, outside CI |
| `make dco_table`, `make dco_carries`, `make crossed`, `make ring_stop` | the full DCO table, the band ends and major carries, the crossed-corner runs, and the ring stopped at eight phases at tt, ss and ff, outside CI |
| `make ring-timing` | reruns the Gear 20 ps lane runs of `build/conv` at trapezoidal 10 ps and compares them, outside CI |
| `make slicer-offset`, `make ctle-offset`, `make slicer-trim`, `make lane-offset`, `make offset-record` | the offset runs, outside CI |
| `make plots`, `make model-plots` | the plots of the documents (need matplotlib) |

`make check`, `make lane` and `make params` print the benches' progress lines while they run, and each full log stays in the bench's `command.log` under `build/signoff` or `build/params/runs`.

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
| doc/retimer_sleep.md | the retimer's master-latch keepers and its supply current in SLEEP |
| doc/logic.md | the logic, its registers, sequences, calibrations and checks |
| doc/model.md | the link model and the logic bench |
| doc/model_characterisation.md | the characterisation that feeds the model |
| doc/measurements.md | the `rudi_measure` tool |
| doc/crossed_corners.md | the runs at the crossed corners |
| doc/ring_stop.md | the stop sequence and the ring_stop bench |
| doc/ring_timing.md | how the integration method and the largest step set the ring's timing in the lane and start-path decks |
| doc/start_model.md | the start_model bench, which holds the committed parameter files to the transistors |
| doc/design_review.rst | the review findings and the runs that cover them |
