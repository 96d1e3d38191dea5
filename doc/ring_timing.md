# Ring timing in the transistor decks

The ring's period and first edge in a transistor deck are set mainly by the integration method and the largest time step (Notes on the tools and the kit, ngspice). Every deck that times the ring therefore integrates trapezoidally with a largest step of 10 ps (`RING_METHOD` and `RING_MAXSTEP` in `benches/lane_decks.py`): the lane, the start path, every DCO path deck (the characterisation's records, aim and points, the dco, sleep and ring_stop benches) and start_model. Three kinds of deck keep Gear. The slicer decks (slicer_offset, slicer_trim, lane_offset) keep it because trapezoidal integration gave a lone slicer a false decision memory of more than 10 mV. The CTLE's AC, noise and SLEEP decks time no ring. The sleep bench times its warm-up on a Gear deck of its own, because trapezoidal integration at 10 ps leaves the DAC's slow settling tail wrong (see DAC current during the warm-up). The lane holds the ring and eight slicers, so its slicer decisions are checked below.

## Lane

The Gear runs are `signoff sim signoff/rudi.toml lane_long --corner tt --out build/conv/gear_long` and the same for lane_short, on commit 8ce81ee. Both trained band 8 code 580 with every trim 0, and CTLE and start-delay codes 11 and 49 (long) and 5 and 55 (short). The copies are `python3 benches/ring_timing.py lane --run RUN --out build/conv/lane_CHANNEL --settings gear:20,trap:10,gear:10,trap:5` (gear:20,trap:10 on the short channel) on commit 8928ec8, and the decision figures come from `--measure-only` on commit 7abc8d0. Each run covers 159 UI (156 on the short channel) and judges bits 40 to 127. `make ring-timing` on commit 422a3c2 gave the same figures for its two settings, with 462 to 739 s of CPU a run.

| Channel, setting | Bits matched of 88 | Eye (mV, UI) | First good UI | Phase at bit 40, 127 (UI) | Ring frequency against trap 5 ps | First ck_d0 against trap 5 ps | Edge decisions differing | CPU |
|---|---|---|---|---|---|---|---|---|
| long, Gear 20 ps | 88 | 517.9, 0.92 | 6 | +0.019, +0.000 | −1474 ppm | +26.5 ps | reference | 461 s |
| long, Gear 10 ps | 88 | 507.4, 0.92 | 6 | −0.030, −0.130 | −559 ppm | +8.9 ps | 54 of 144 | 720 s |
| long, trap 10 ps | 88 | 509.5, 0.92 | 3 | −0.058, −0.186 | −185 ppm | +3.0 ps | 59 of 144 | 700 s |
| long, trap 5 ps | 88 | 513.3, 0.91 | 7 | −0.074, −0.217 | 0 | 0 | 63 of 144 | 1166 s |
| short, Gear 20 ps | 88 | 1080.3, 0.97 | 7 | +0.030, −0.045 | −926 ppm against trap 10 ps | +26.7 ps against trap 10 ps | reference | 451 s |
| short, trap 10 ps | 88 | 1109.3, 0.97 | 7 | −0.030, −0.156 | | | 49 of 144 | 642 s |

Each Gear 20 ps copy reproduced its original run. The eye height moved by up to 2.7% with the setting and the width by 0.01 UI at most. No data-slicer decision changed in any run. The edge decisions changed because the faster ring moved the clocks by 78 to 130 ps by the end of the run. At the fitted aperture delay (24 to 26 ps after the clock edge) no decision went against the sign of its input, but only 2 to 7 decisions a run saw less than 10 mV, so a memory of a few millivolts is not ruled out.

Note that the codes were trained on Gear records, so the trapezoidal lanes run a ring 900 to 1300 ppm faster than the training assumed, which shows in their phases at bit 127.

## Start-path deck

The deck is the long-channel start path at start-delay code 47 that the lane_long run wrote, cut from 97.06 to 42 ns, about 30 ns after the ring starts. The run is `python3 benches/ring_timing.py start --deck build/conv/gear_long/spec/lane_long/tt/start_long_sd47.sp --tstop 42e-9 --out build/conv/start_sd47 --settings gear:20,trap:20,trap:10,trap:7,trap:5` on commit 8928ec8. The period is fitted over the last 10 ns.

| Setting | First ck_d0 (ns) | Against trap 5 ps | Settled period (ps) | Against trap 5 ps | CPU |
|---|---|---|---|---|---|
| Gear 20 ps | 11.94744 | +25.63 ps | 1999.605 | +1431 ppm | 214 s |
| trap 20 ps | 11.93743 | +15.62 ps | 1997.983 | +619 ppm | 196 s |
| trap 10 ps | 11.92429 | +2.47 ps | 1997.078 | +165 ppm | 282 s |
| trap 7 ps | 11.92269 | +0.88 ps | 1996.856 | +54 ppm | 397 s |
| trap 5 ps | 11.92181 | | 1996.747 | | 540 s |

From 10 ps down the differences fall with the square of the step, which puts trap 5 ps itself about 0.8 ps and 55 ppm from the converged result (an extrapolation, not a run). In the whole receiver the first edge at trap 10 ps is 2.5 to 3 ps late against trap 5 ps, far more than the 0.06 ps that the DCO path gave in the same notes.

## Slicer state before the first clock edge

The clocks are held high until the ring starts, so every slicer evaluates from the operating point, where q is high on all eight slicers of the long lane and six of the short lane, although the idle input is −374 mV (−604 mV). With Gear q holds until the first clock edge. With trapezoidal integration three slicers of the long lane (six at 5 ps) fall near 1 ns, which changed received bits 13 and 14 of the first word and moved first good UI. The judged bits were not affected.

## Not run

Only tt was run, the short channel only at Gear 20 ps and trapezoidal 10 ps, and only one start-path deck. No training or characterisation ran at trapezoidal integration. No error rate is claimed from these short runs.

## DAC current during the warm-up

The sleep bench's wake deck (DCO path, band 7 code 512, enables at 2 ns and arm at 26 ns, tt) was run to 28 ns at three settings on commit f5fee28, and the DAC output current was read against the settled deck's 80.5833 µA. Trapezoidal integration at 2 ps and Gear at 20 ps agree within 9 ppm at 14 ns and within 1 ppm from 20 ns on, and trapezoidal integration at 10 ps leaves the tail about 150 ppm off until arm rises, when it snaps to the settled value.

| Setting | iout at 14 ns | at 20 ns | at 24 ns | at 25.5 ns |
|---|---|---|---|---|
| trap 2 ps | 80.6265 µA | 80.5851 µA | 80.5835 µA | 80.5834 µA |
| Gear 20 ps | 80.6258 µA | 80.5851 µA | 80.5835 µA | 80.5834 µA |
| trap 10 ps | 80.6463 µA | 80.6014 µA | 80.5965 µA | 80.5953 µA |

So at trapezoidal 10 ps the sleep bench read a warm-up of 24.0 ns, the time arm rises, against 15.7 ns on the Gear deck. A trapezoidal run damped with `xmu=0.45` followed the tail as well, but it ran the ring 930 ppm fast and started it 4.9 ps early against trapezoidal 2 ps, and `xmu=0.4` 2080 ppm and 12.8 ps, so damping is no answer for the ring. The sleep bench now reads the warm-up on a Gear deck from SLEEP to the wake edge, and reads the wake's ring against the settled deck on trapezoidal decks. The DCO points of the characterisation start from their own operating points, where the DAC current is settled, and no DCO figure is read during an enable's settling tail.

