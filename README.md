# RUDI

RUDI is a rapid-on/off 2 Gb/s NRZ receiver slice on SKY130 for the SerDes ports of a network-switch chip, from the pad to a 16-bit word at 125 MHz. It sleeps between bursts with every bias off and keeps its DCO code, start-delay code and slicer trims in registers. A wake request warms up the bias and the CTLE, and the first transition of the burst releases a held quarter-rate ring oscillator through a calibrated start-delay line. The first sampling edges then land near the eye centre before any loop has acted, so the lane carries data again within tens of nanoseconds of waking.

```
 rxp/rxn ─ rx_term ─ ctle (2 stages) ─┬─ 4 data slicers ─ retimer ─ dat[7:0] ─┐
                                      ├─ 4 edge slicers ─ retimer ─ edg[7:0] ─┼─ logic: 8:16, CDR, PRBS7
                                      └─ wakedet ─ start_delay ─┐             │
 bias ─ ctle, wakedet, dco_dac              dco_dac ─ dco_ring ─┴─ clkbuf ────┘ (clk_div, 250 MHz)
```

## Results

RESULTS_TABLE

## Use

You need the sign-off tool `signoff`, ngspice 45, g++ and Python 3 with NumPy, with the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | builds the measurement tool and runs the lane bench `lane_long` at the typical corner |
| `make check` | builds everything, runs the g++ and script tests, runs `signoff run signoff/rudi.toml` and prints `signoff/pending` |

`make check` is the test command, and CI runs it through `.ci/run`.
