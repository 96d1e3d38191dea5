Design review findings
======================

The plan was reviewed before design work began, by reviewers who had only the
specification and the plan, and it was changed for every finding below. This
table keeps each failing case with the test or run that covers it. The build
step (1 to 4) says when that test arrives. A finding marked *later* has no
covering run in the project yet, and its bench or logic case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Step
   * - R1
     - blocker
     - The lane stopped 127 UI after the transmitter's wake edge, when bit 127
       was still on the wire and only bits up to about 90 had reached dat.
     - UI n is the interval of transmitted bit n. The deck runs until bit 127
       has reached dat, and the received bits are aligned by correlation.
     - ``lane_long`` at every corner. ``rudi_measure align`` fails the bench
       when bit 127 was not captured, and ``simulated_ui`` is printed.
     - 1
   * - R2
     - blocker
     - The phase budget stopped at UI 40, so start error and open-loop drift
       could push the sampling point out of the eye by bit 127.
     - Start error plus drift to bit 127 is budgeted against the eye width at
       the slicer's ±15 mV (0.12 UI in all), with f measured on transistors.
     - ``lane_long`` prints ``sampling_phase_bit40_ui`` and
       ``sampling_phase_bit127_ui``. The f table around the trained code waits
       for the model (*later*).
     - 1, 2
   * - R3
     - blocker
     - A plain 10-bit DAC could not give a DCO step under 0.1% over its range,
       and a word-rate bang-bang loop failed jitter tolerance at that step.
     - A 4-bit band and a 10-bit fine DAC of ±12% range, so a step is at most
       0.03%.
     - *later*: a DCO deck that reports f and step per band at every corner,
       and ``jtol_1mhz`` from ``link_model``.
     - 2
   * - R4
     - blocker at ss
     - The start path characterised on a step fired 40 to 130 ps late on the
       real first edge, which peaks at only 30 to 45 mV.
     - The start path is characterised end to end on the real preamble at two
       or more start-delay codes.
     - ``lane_long`` step 1 measures the start path on the preamble and
       prints the chosen ``sd_code``. ``first_good_ui`` and the phase at bit 40
       are printed at every corner.
     - 1
   * - R5
     - major
     - arm low cleared fire, so a RUN without arm stopped the ring 16 to 24 ns
       into every burst.
     - arm stays high through RUN, and the comparator turns itself off once
       fire is latched.
     - The lane deck keeps arm high to the end. The word-count check of the
       logic bench is *later*.
     - 2
   * - R6
     - major
     - A stop at any ring phase could cut a clock pulse, upset clk_div and
       corrupt the DCO code. An arm time-out racing fire lost a burst.
     - A stop sequence with a freeze handshake while the ring runs, a start
       gate that closes at stage 0's held state, and en_clk one reference
       cycle later. An ARMED exit with fire high is taken as RUN.
     - *later*: a ring and clkbuf deck that stops at swept phases, and logic
       bench cases.
     - 2
   * - R7
     - major
     - start_cal ran on training bursts only, while the start path moves 0.13
       to 0.42 UI over temperature, and a 1.25 UI span could pin at an end.
     - start_cal moves the code by at most one step every burst, the model's
       start latency has a temperature slope, and the span is at least 2 UI at
       ff.
     - *later*: the logic bench's sleep-cycle case with a 0 to 105 °C drift.
     - 2
   * - R8
     - major
     - Offset calibration with the CTLE outputs shorted trimmed the slicers to
       the idle level and never saw the CTLE's own offset.
     - cal turns off the first stage's tails, and the first stage's offset is
       budgeted and given to the model.
     - ``ctle`` implements cal as described. The lane-level offset deck and
       the CTLE mismatch run are *later*.
     - 2
   * - R9
     - minor
     - A deck starting in ARMED had two DC solutions for fire and the divider,
       so the ring could start before the wake edge.
     - The deck starts with en_clk and arm low, then raises en_clk, and arm at
       least 5 ns before the wake edge arrives.
     - ``lane_long`` fails when fire, p0 or clk_div moves before the wake edge
       arrives.
     - 1
   * - R10
     - minor
     - ctle_ac loaded the CTLE with the slicers alone, overstating the peaking
       by about 0.4 dB.
     - The CTLE's load is eight slicers, the wake detector and their wires.
     - ``ctle_ac`` instantiates eight ``slicer`` cells and one ``wakedet``.
     - 1
   * - R11
     - minor
     - Frequency acquisition over 1024 reference cycles could land 2000 ppm
       off.
     - The last steps count over 8192 reference cycles.
     - *later*: the logic bench's frequency-acquisition case.
     - 2

Runs of step 1
--------------

The findings of step 1 are covered by these runs, all on the schematic with
every leaf block in transistors.

.. list-table::
   :header-rows: 1

   * - Finding
     - Run
     - Result
   * - R1
     - ``lane_long`` at tt (``signoff sim``), ss and ff (``benches/lane.sh``)
     - 159.4 UI simulated, bit 127 captured, 88 of 88 bits matched at every
       corner. ``lane_short`` at tt also matched 88.
   * - R2
     - the same runs
     - sampling phase at bits 40 and 127: −0.078 and −0.015 UI at tt, −0.099
       and +0.024 UI at ss, −0.072 and −0.006 UI at ff.
   * - R4
     - ``lane_long`` step 1, start path on the preamble at start-delay codes
       32 and 96
     - code 41 at tt (10.3 ps a step), 58 at ss (15.0 ps), 90 at ff (8.5 ps).
   * - R9
     - ``lane_long`` at tt
     - before the wake edge arrived, fire moved 14 mV, p0 2 mV and clk_div
       0 mV, and arm rose 9.3 ns ahead of it.
   * - R10
     - ``ctle_ac`` at ss (``signoff sim``)
     - 22.62 dB at code 15 and 1.14 dB at code 0 with eight slicers, the wake
       detector and 22.5 fF of wire on each output.

Second review
-------------

A second reading of the plan raised three more cases. Each held for the plan
as written and was taken into it. None of the parts that they concern is
built yet, so each stands in ``signoff/pending`` with its rule.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - The DCO's temperature slope has no budget. A part trained at 0 °C near
       a band edge runs out of fine range by 105 °C above about 290 ppm/°C,
       and a long sleep with a 20 °C change at 100 ppm/°C puts 0.08 UI of
       error on bit 40 against the 0.05 UI left.
     - Bench the DCO's slope at every corner, refresh band and code against
       the reference during long sleeps before the drift reaches the wake
       budget, and test drift from a band-edge start.
     - *later*: the DCO deck, ``rudi_seq`` and the logic bench.
   * - S2
     - major
     - Warm-up is specified to 1% bias settling, but the ring needs its
       frequency within about 150 ppm. A 0.5% residue on the DAC current puts
       0.2 UI of error on bit 40, and no deck starts the ring from sleep.
     - ``warmup_ns`` is the time from SLEEP until ring frequency and start
       latency are within the wake budget, and the sleep deck fails at any
       corner where it exceeds the default warm-up count.
     - *later*: the ``sleep`` deck.
   * - S3
     - major
     - A freeze acknowledge left high after a stop lets a later stop proceed
       on the old level. When data arrives just before an arm time-out, the
       ring stops with the acknowledge low, and the next time-out without data
       waits for ever in ARMED.
     - After fire, a stop request waits for the acknowledge to fall first. An
       ARMED exit without fire skips the acknowledge.
     - *later*: a logic-bench case with the time-out swept across the fire
       edge, followed by a time-out without data.
