# Bench channels and transmitter

The lane benches drive the receiver from a bench transmitter through one of two channel models in `benches/channel.sp`. The long channel stands for a board trace of 14 dB at 1 GHz and the short channel for a package path of 4 dB. Both are the project's own models, and no compliance with a standard is claimed.

## Channel model

Each leg is a single-ended line to `vss`. It contains a pad capacitor, an RLGC ladder, a lossless T line and a second pad capacitor. The legs are not coupled, so Sdd21 with a 100 Ω differential reference equals the S21 of one leg with a 50 Ω reference. The ladder carries all of the loss and the T line (`rel=10`) carries the bulk of the delay, which keeps the ladder and its node count small. LTRA, TXL and CPL are not used, because LTRA stalls and TXL and CPL give no valid AC result.

| Subcircuit | Ports |
|---|---|
| `channel_long` | inp inn outp outn vss |
| `channel_short` | inp inn outp outn vss |

A ladder section (`channel_section`) has a series arm and a shunt arm. The series arm is the DC resistance, the line inductance `Lline` and seven parallel R-L skin cells with corners from 10 MHz to 10 GHz, two a decade. The shunt arm is the line capacitance `Cline` and five series R-C dielectric branches with corners from 100 MHz to 10 GHz. A skin cell with corner f<sub>k</sub> has R<sub>k</sub> = 0.518 (rskin/N) √(f<sub>k</sub>/1 GHz), so the cells sum to rskin √(f/1 GHz) between the corners. A dielectric branch has conductance 0.733 (gdiel/N) f<sub>k</sub>/1 GHz and the same capacitor as every other branch, so the branches sum to gdiel f/1 GHz. The constants 0.518 and 0.733 come from summing the cell responses over a grid of √10 steps. `Lline` and `Cline` are the 50 Ω line values less the share that the cells add at 1 GHz, so the ladder is matched to the T line at 1 GHz.

| Parameter | `channel_long` | `channel_short` |
|---|---|---|
| Sections (N) | 40 | 20 |
| Ladder delay | 1.0 ns | 0.3 ns |
| T line delay | 1.5 ns | 0.35 ns |
| DC resistance of a leg | 5 Ω | 1.5 Ω |
| Skin resistance of a leg at 1 GHz (rskin) | 110 Ω | 39 Ω |
| Dielectric conductance of a leg at 1 GHz (gdiel) | 25 mS | 5 mS |
| `Lline` per section | 0.904 nH | 0.505 nH |
| `Cline` per section | 318 fF | 227 fF |
| Dielectric branch capacitor | 72.9 fF | 29.2 fF |
| Pad and ESD capacitance at each end of a leg | 200 fF | 200 fF |

The models hold no temperature coefficients, so their loss is the same at every corner.

## Loss and flight time

The bench `channels` (`benches/channels.sp`) drives each channel from 50 Ω a side into 50 Ω a side and prints `long_loss_db` and `short_loss_db`, the loss at 1 GHz as a positive number. You can run it with `signoff sim signoff/rudi.toml channels --corner tt`. The deck also writes its 10 MHz to 5 GHz sweep to `channels_sdd21.dat` in its run folder, which `doc/plots/plot_channels.py` reads.

All figures below come from ngspice on the channel netlist (schematic). The loss at 1 GHz is from `signoff sim ... channels --corner tt`, the other losses are from the sweep of the same deck, and the group delay is from the AC phase around 1 GHz.

| Figure | `channel_long` | `channel_short` |
|---|---|---|
| Sdd21 loss at 1 GHz | 14.42 dB | 4.23 dB |
| Loss at 10 MHz | 0.77 dB | 0.25 dB |
| Loss at 100 MHz | 2.90 dB | 1.02 dB |
| Loss at 500 MHz | 8.85 dB | 2.67 dB |
| Loss at 2 GHz | 23.4 dB | 6.71 dB |
| Loss at 5 GHz | 45.4 dB | 12.1 dB |
| Group delay at 1 GHz | 2.35 ns | 0.62 ns |
| Single-bit pulse peak (1 V source, 500 ps) | 204 mV | 400 mV |
| Pulse peak after the centre of the sent pulse | 2.54 ns | 0.78 ns |

The loss at 1 GHz must be 14.0 to 14.8 dB for the long channel and 4.0 to 4.6 dB for the short channel. The specification's rows ask for at least 14 dB and 4 dB. Note that the group delay rises at low frequency because of the skin cells' internal inductance and the dielectric branches, so the pulse response has a slow tail.

![Sdd21 of both channels](plots/channel_loss.png)

The plot is made by `python3 doc/plots/plot_channels.py` (or `make plots`) from ngspice AC of `benches/channels.sp` on the schematic netlist.

## Bench transmitter

`benches/tx.py` writes a subcircuit `tx outp outn vss` to `DIR/tx_pwl.sp` and the bits it sends to `DIR/sent_bits.txt` (one line of 0 and 1, bit 0 first). Each side is a PWL source behind 50 Ω with open-circuit levels of vcm ± amplitude/2, so a matched 100 Ω load sees the amplitude peak to peak.

```
python3 benches/tx.py --out-dir DIR --seed N --idle-ns T --bits K [--ui-ps 500] [--edge-ps 60] [--amplitude 1.0] [--vcm 1.2]
```

| Option | Default | Meaning |
|---|---|---|
| `--out-dir` | | existing folder for the two files |
| `--seed` | | PRBS7 start state is the seed modulo 128 and must not be 0 |
| `--idle-ns` | | time at a steady 0 before the wake edge |
| `--bits` | | number of bits sent |
| `--ui-ps` | 500 | unit interval |
| `--edge-ps` | 60 | linear edge, 0 to 100 % |
| `--amplitude` | 1.0 | V peak to peak differential into 100 Ω |
| `--vcm` | 1.2 | common mode in V |

The line idles at 0 (outp below outn). Bits 0 to 15 are 1010101010101010 and bit 16 onwards is PRBS7 (x<sup>7</sup> + x<sup>6</sup> + 1). The generator shifts the XOR of state bits 6 and 5 into bit 0 and sends each new bit, so every PRBS bit from bit 23 on is the XOR of the bits 6 and 7 places earlier. After the last bit the line returns to 0.

Every edge is centred on its UI boundary. The differential zero crossing of the wake edge is therefore at exactly idle-ns, and bit n occupies the interval from idle-ns + n UI to idle-ns + (n+1) UI. The PWL holds one breakpoint pair for each transition. The script exits with status 2 and a message when the seed is negative or gives a zero state, when idle-ns is not longer than half an edge, when the edge is not shorter than the UI, when the amplitude is not positive or when the folder does not exist.

With seed 1, 5 ns of idle and 40 bits into 50 Ω a side, an ngspice transient gives ±500 mV differential, a 1.200 V common mode, the first rising zero crossing at 5.000 ns and the last falling crossing at 25.000 ns.

## Pulse test

`tests/channel_pulse.py` runs under `make test`. For each channel it runs an AC sweep (800 points of 25 MHz) and a transient of a 500 ps pulse with 60 ps edges at a 2 ps maximum step, both through 50 Ω a side into 50 Ω a side. It multiplies the AC response by the spectrum of the source pulse and takes the inverse FFT. The peaks must agree within 5 % in amplitude and 20 ps in time. The test also checks that a doubled, halved or 50 ps late prediction is flagged, and that a missing file, a wrong header, a non-numeric or short row, a NaN, a truncated table, an off-grid sweep and a failed ngspice run are rejected. It prints each check and ends with `N passed, M failed`.

| Channel | Peak | Amplitude error | Time error | Largest difference over 40 ns |
|---|---|---|---|---|
| `channel_long` | 203.9 mV at 3.823 ns | +0.23 % | 0.0 ps | 0.27 % of the peak |
| `channel_short` | 400.2 mV at 2.059 ns | +0.04 % | −0.5 ps | 0.09 % of the peak |

The transient at a 2 ps step follows the AC result over the whole window, so the T line and the ladder are well behaved at that step. The whole test takes about 25 s.

## Simulation cost

The long channel adds about 1040 nodes and 640 inductor currents to a deck, and the short channel about half as many. A 40 ns transient of `channel_long` alone at a 2 ps maximum step takes about 16 s of CPU, so you should expect the long channel to cost about 0.4 s for each simulated nanosecond of a lane run.

## Design notes

**Undefined parameter in the section.** The first `channel_section` wrote `2*pi` in its `.param` lines. The numparam expressions of ngspice 45 do not know `pi`, so every value that depended on it was undefined and the deck stopped. The section now defines `twopi` as a number.

**Dielectric dispersion in a short ladder.** The first cut had a 0.6 ns ladder of 30 sections with dielectric branches from 30 MHz, and it used the plain 50 Ω values for `Lline` and `Cline`. An ABCD calculation of it showed that the branch capacitors added 1.8 times the line capacitance at low frequency and left the ladder at 45 Ω from 1 to 3 GHz. The cause is that the ladder carries the whole loss over a shortened electrical length, which gives it a loss tangent of about 0.35. The ladder was lengthened to 1.0 ns over 40 sections, the dielectric branches start at 100 MHz, and `Lline` and `Cline` are reduced by the cells' share at 1 GHz. The same calculation now gives 50.8 Ω at 1 GHz and 49.8 Ω at 3 GHz. Below 100 MHz the impedance still rises (89 Ω at 10 MHz) and the group delay with it (3.4 ns at 10 MHz), which gives the slow tail of the pulse response.
