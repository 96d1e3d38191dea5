# Bench channels and transmitter

The lane benches drive the receiver from a bench transmitter through one of two channel models in `benches/channel.sp`. The long channel stands for a board trace of 14 dB at 1 GHz and the short channel for a package path of 4 dB. Both are the project's own models, and no compliance with a standard is claimed.

## Channel model

Each leg is a single-ended line to `vss`, made of a pad capacitor, an RLGC ladder, a lossless T line and a second pad capacitor. The legs are not coupled, so Sdd21 equals the S21 of one leg with a 50 Ω reference. The ladder carries all of the loss and the T line (`rel=10`) the bulk of the delay, which keeps the ladder small. LTRA, TXL and CPL are not used, because LTRA stalls and TXL and CPL give no valid AC result.

| Subcircuit | Ports |
|---|---|
| `channel_long` | inp inn outp outn vss |
| `channel_short` | inp inn outp outn vss |

A ladder section (`channel_section`) has a series arm of the DC resistance, the line inductance `Lline` and seven parallel R-L skin cells with corners from 10 MHz to 10 GHz, and a shunt arm of the line capacitance `Cline` and five series R-C dielectric branches with corners from 100 MHz to 10 GHz. A skin cell with corner f<sub>k</sub> has R<sub>k</sub> = 0.518 (rskin/N) √(f<sub>k</sub>/1 GHz) and a dielectric branch a conductance of 0.733 (gdiel/N) f<sub>k</sub>/1 GHz, so the cells sum to rskin √(f/1 GHz) and the branches to gdiel f/1 GHz over the grid of √10 steps that gave the constants. `Lline` and `Cline` are the 50 Ω values less the cells' share at 1 GHz, so the ladder is matched to the T line there.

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

The bench `channels` (`benches/channels.sp`) drives each channel from 50 Ω a side into 50 Ω a side and prints `long_loss_db` and `short_loss_db`, the loss at 1 GHz. You run it with `signoff sim signoff/rudi.toml channels --corner tt`. Its sweep goes to `channels_sdd21.dat` in the run folder, from which `make plots` draws the plot below with `doc/plots/plot_channels.py`.

The loss at 1 GHz is from that run (the same in the CI run of commit 13b039a), the other losses from its sweep, and the group delay from the AC phase around 1 GHz.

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

The loss at 1 GHz must be 14.0 to 14.8 dB for the long channel and 4.0 to 4.6 dB for the short channel. Note that the impedance and the group delay rise below 100 MHz (89 Ω and 3.4 ns at 10 MHz on the long channel), so the pulse response has a slow tail.

![Sdd21 of both channels](plots/channel_loss.png)

## Bench transmitter

`benches/tx.py` writes a subcircuit `tx outp outn vss` to `DIR/tx_pwl.sp` and the bits it sends to `DIR/sent_bits.txt` (one line, bit 0 first). Each side is a PWL source behind 50 Ω with open-circuit levels of vcm ± amplitude/2, so a matched 100 Ω load sees the amplitude peak to peak.

```
python3 benches/tx.py --out-dir DIR --seed N --idle-ns T --bits K [--ui-ps 500] [--edge-ps 60] [--amplitude 1.0] [--vcm 1.2]
```

The PRBS7 start state is the seed modulo 128, which must not be 0. The line idles at 0 (outp below outn). Bits 0 to 15 are 1010101010101010 and bit 16 onwards is PRBS7 (x<sup>7</sup> + x<sup>6</sup> + 1), after which the line returns to 0. Every edge is centred on its UI boundary, so the wake edge crosses zero at exactly idle-ns and bit n occupies the UI from idle-ns + n UI. The script exits with status 2 on a zero or negative seed state, an idle time not longer than half an edge, an edge not shorter than the UI, an amplitude that is not positive or a missing folder.

## Pulse test

`tests/channel_pulse.py` runs under `make test`. For each channel it compares the inverse FFT of an AC sweep (800 points of 25 MHz), multiplied by the spectrum of a 500 ps pulse with 60 ps edges, with a transient of that pulse at a 2 ps maximum step. The peaks must agree within 5 % in amplitude and 20 ps in time, and a doubled, halved or 50 ps late prediction and malformed or missing inputs must be rejected. The long channel's peak agrees within +0.23 % and 0.0 ps, and the short channel's within +0.04 % and −0.5 ps.

The long channel adds about 1040 nodes and 640 inductor currents to a deck, about 0.4 s of CPU for each simulated nanosecond of a lane run at a 2 ps step, and the short channel about half as much.
