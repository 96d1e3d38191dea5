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

Review of the first transistor lane
-----------------------------------

The landed lane was read block by block and its DCO path was simulated from
SLEEP. The plan was changed for each finding below, and a second reading of
the changed plan added H1 to H5. No requirement was eased. Every run named
here is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 36 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - blocker
     - From SLEEP the DAC's cascaded mirrors had not moved 23 ns after
       enable and the ring gave no edge, while the lane decks started with
       the bias settled and hid it.
     - bias keeps a small PTAT and Vgs/R core alive in SLEEP with nothing
       switching on its nodes. dco_dac keeps its input diode and lower
       sub-reference on, and every unit sits under the same cascode and
       switch, so the ratio holds while the cascode bias settles.
     - ``sleep`` at tt, ss and ff (``wake_freq_error_ppm``,
       ``wake_start_error_ps``, ``warmup_ns``), and ``make lane_sleep``, the
       trained lane_long at tt from SLEEP. In the CI run of commit 939472f
       the warm-up is 15.7, 19.8 and 13.2 ns at tt, ss and ff, and 17.2 to
       20.6 ns at the four crossings (crossed-corner note). ``make
       lane_sleep`` on commit a607be4 matched 88 of 88 bits from SLEEP with
       an eye of 517.3 mV and 0.92 UI, 3.220 pJ/bit and a model phase error
       of 0.021 UI.
   * - L2
     - major
     - The DCO moved by 1089 ppm/mV because its reference followed
       vdd − Vgs over a resistor.
     - A supply-independent PTAT and Vgs/R reference for the DAC.
     - ``dco`` at every corner (``supply_ppm_per_mv``), from a second start
       with the supply 10 mV up, each from its own operating point: 2.1, 10.3
       and 8.3 ppm/mV at tt, ss and ff on commit 9e8e768.
   * - L3
     - major
     - The DCO table came from a deck that loaded the bias with resistors and
       counted the first cycles, so the lane's ring ran 500 to 1200 ppm off
       the table.
     - The DCO path is characterised with its real bias loads (ctle and
       wakedet on their outputs), the model takes the period of each of the
       first 40 cycles, f is measured on transistors at the trained code and
       its neighbours, and model and lane are compared by sampling phase.
     - ``lane_long`` at every corner and ``lane_short`` at tt
       (``model_phase_error_ui``, at most 0.04 UI), and ``start_model`` at
       every corner, which holds the committed parameter files' start latency
       to the transistors at the trained start-delay code. Each trained DCO
       point is now measured from its own operating point until the trained
       code is a measured point, and the start path runs at the trained
       point. The CI run of commit a33970b gave 0.004, 0.004 and 0.049 UI
       at tt, ss and ff. At ff the last training went back to the codes of
       the first start path, and the model used the second one's records.
       The bench now takes the records of the start path at the lane's
       codes. The CI run of commit 939472f gives 0.026, 0.004 and 0.020 UI
       (0.027 UI on the short channel at tt), and start_model gives 2.02,
       0.00 and 5.07 ps at tt, ss and ff on the committed files. The
       rows now hold a prediction rather than a run at the lane's codes (see
       M1 and P1).
   * - L4
     - major
     - Band 0 at tt and band 2 at ss gave no clock.
     - The band current keeps every band above the level shifters' stop.
     - ``dco`` at every corner (``band0_oscillates``): band 0 code 0 runs at
       344.6, 316.4 and 400.9 MHz at tt, ss and ff on commit 9e8e768, and at
       431.8 MHz at ff with 1.71 V and 105 °C (crossed corners).
   * - H1
     - blocker
     - 75 ppm at 24 ns needs every pole under 2.5 ns, which a 50 µA diode on
       2 pF of gates can't give, and a gate held in SLEEP is kicked through
       Cgd when its output switches on.
     - The DAC's cascode bias runs from an 80 µA branch while enabled, and no
       gate of the reference is switched at a wake.
     - ``sleep`` (``warmup_ns``): 15.7, 19.8 and 13.2 ns at tt, ss and ff in
       the CI run of commit 939472f, after the lower diode lost its cascode
       and vcn and the bias core got more current while enabled. The DAC
       current settles with 2.2 ns at ss, while ib, vcp, xl and vcn still
       take 2.7 to 3.0 ns (see the DCO note, Open items).
   * - H2
     - major
     - The wake allowances, the start drift and the supply term overfilled
       the 0.17 UI half-width.
     - One phase budget for a burst from SLEEP at ss, at 0.16 UI.
     - ``sleep``, ``dco`` and the lane's model phase, row by row.
   * - H3
     - major
     - An arm time-out on an idle line waited for an acknowledge from a word
       domain that had never run, and a stale acknowledge could end a later
       handshake early.
     - The word domain stays frozen until released on entering RUN, an
       ARMED exit with fire low skips the handshake, and the handshake on
       leaving RUN is four-phase.
     - ``logic_bench`` cases ``arm_timeout_idle`` and
       ``fire_before_timeout``, and the directed testbenches ``arm_timeout_tb``
       and ``stop_race_tb`` (fire 0 to 3 reference cycles before the
       time-out).
   * - H4
     - major
     - CI's CPU budget did not hold the lane runs, the repeated
       characterisation and a full DCO table.
     - Cost each bench from one measured run; the full DCO table is a make
       target outside CI.
     - The README's CI paragraph. The benches of a corner share one
       characterisation, and the DCO path benches and the slicer-offset bench
       were made cheaper, but the characterisation at the trained point added
       more than they saved. The CI run of commit 939472f costs about 222
       CPU minutes, and the runs that the rows judge take about 138 alone
       with the present decks, so the budget stays open
       (``ci_cpu_time``).
       The store was later removed because benches share no results (see
       C1).
   * - H5
     - major
     - start_cal moves one step a burst, so a start path that drifted fast
       with temperature left too much start error after a long sleep.
     - The start path's slope is at most 2 ps/°C, a single sleep sees at most
       3 °C, and start_cal and the DCO refresh track longer drifts.
     - ``dco`` (``start_slope_ps_per_c``: 0.83, 1.39 and 0.85 ps/°C at tt,
       ss and ff) and the ``logic_bench`` cases ``temperature_step_ss``, ``temperature_step_ff`` and
       ``long_sleep_drift``.

Runs of step 2
--------------

The findings of the plan's first review that were left for step 2 are now
covered as follows.

.. list-table::
   :header-rows: 1

   * - Finding
     - Run
   * - R2, R3
     - ``lane_long`` prints the lane's sampling phase at bits 40 and 127 on
       codes trained on the model with f measured on transistors at the
       trained code. ``dco`` prints f and step at the bands that hold 500 MHz
       and their major carries, and ``link_model`` prints ``jtol_1mhz_uipp``.
   * - R5
     - ``logic_bench`` case ``word_count``: the word count of every burst
       matches its running time, so the ring runs for the whole burst.
   * - R6
     - ``logic_bench`` cases ``sleep_random_phase`` and
       ``fire_before_timeout``, and ``ring_stop`` (``make ring_stop``), which
       stops the ring at eight phases of a period at tt, ss and ff. On commit
       9e8e768 no clk_div pulse was cut (at least 0.981 of its median) and
       the ring was held alike after every stop. At ss one stop left a 224 ps
       pulse on ck_e2 after clk_div had stopped (open, see the ring stop
       note).
   * - R7, S1
     - ``logic_bench`` case ``long_sleep_drift`` (0 to 105 °C from a
       band-edge start, with the DCO refresh), and ``dco``'s temperature
       slopes at every corner.
   * - R8
     - ``make ctle-offset`` (12 samples a corner: first-stage sigma 4.0 to
       4.3 mV at code 12) and ``make lane-offset`` (residual under 1 µV at
       codes 0 and 15 at tt).
   * - R11
     - ``logic_bench`` case ``frequency_acquisition``: the held frequency
       after the first training burst within 100 ppm, and the acquisition
       alone within half its fine step plus 61 ppm.
   * - S2
     - ``sleep`` defines ``warmup_ns`` by the DAC output current within
       75 ppm and fails where it exceeds the 24 ns default.
   * - S3
     - ``logic_bench`` case ``fire_before_timeout`` and the directed
       testbench ``stop_race_tb``.

Review of the wake, logic and model landing
-------------------------------------------

The landing that brought the wake from SLEEP, the logic and the link model was
read again with its CI run. The findings below on CI's cost, the model and the
training are covered as follows. W1 to W5, G1 to G5 and P2 to P4 belong to the
repairs of the ring, the bias and the logic, which come later.

.. list-table::
   :header-rows: 1
   :widths: 6 10 36 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - major
     - The lane benches of a corner shared their characterisation through a
       content-keyed store, against the rule that benches share no results,
       and without it the training rounds on transistors cost about 3000 CPU s
       a bench.
     - The store is gone. Each lane bench characterises its corner once, in
       one pass with no training rounds on transistors, on decks smaller than
       the receiver, and every deck that times the ring integrates
       trapezoidally at 10 ps. The dco and sleep benches run only what their
       rows read.
     - Each command bench prints ``cpu_s``, and the README's CI paragraph
       gives them from the clean-clone CI run of commit 846f462: about 210 CPU
       minutes in all and 42 minutes on 8 cores, with each lane bench about
       37 CPU minutes, so the budget of 150 is still missed
       (``ci_cpu_time``).
   * - M1
     - major
     - The model's sampling phase took the start path and the ring's first
       cycles from a run at the lane's own codes, so the row checked
       consistency rather than prediction.
     - The start path runs at start-delay codes 0, 64 and 127, fixed and never
       chosen by the training, and the model interpolates. The DCO points come
       from their own starts on the DCO path, and the ring's first cycles from
       the start path at code 64.
     - ``model_phase_error_ui`` of lane_long at every corner and lane_short at
       tt. In the CI run of commit 13b039a the lanes trained start-delay codes
       49, 61 and 57 at tt, ss and ff (53 on the short channel), and the model
       predicted their phase within 0.006, 0.003 and 0.005 UI (0.016 UI).
   * - M2
     - major
     - A doubled injected sinusoid and a flipped sign of the recorded phase
       passed every case of ``test_link``.
     - ``test_link`` case ``jitter_sinusoid_at_sampling_instants`` checks a
       known sinusoid's amplitude, sign and phase at known sampling instants on
       a fixed logic.
     - ``make test``. The doubled sinusoid, the swapped phase difference and
       the swapped displacement were each applied to a scratch copy of
       ``model/link_sim.cpp``, and the case failed on each.
   * - M3
     - minor
     - The tolerance was judged only after bit 2000 of a settled loop.
     - ``jtol_burst_1mhz_uipp`` judges bits 40 to 1999 of 2000-bit bursts from
       the held codes after a wake, worst of 16 jitter phases, with the trained
       codes loaded before every burst, and the project row
       ``jtol_burst_1mhz`` holds it to at least 0.3 UIpp at every corner.
     - lane_long at every corner: 0.525, 0.500 and 0.550 UIpp at tt, ss and
       ff in the CI run of commit 13b039a (model estimates with 0.02 UI rms
       random jitter), beside 0.825, 0.775 and 0.875 UIpp settled.
   * - M4
     - minor
     - The 1e-12 estimate came from about 4000 phase samples, and the search
       assumed a pass and fail monotonic in amplitude.
     - Each settled point judges 100,000 bits, 50 jitter periods, and two more
       points above the edge are run. A pass above a failure is counted in
       ``jtol_passes_above_failure`` and never raises the figure. The method is
       printed beside the figures.
     - lane_long (``jtol_bits_simulated`` and the ``# method:`` lines in its
       log), and the amplitude-search cases of ``test_link``.
   * - M5
     - minor
     - The burst energy counted a fixed awake time while the logic keeps
       ``en_bias`` high about 130 ns after the sleep request.
     - ``rudi_link burst`` times ``en_bias`` on the Verilated logic over one
       burst from SLEEP, and lane_long gives it its lane's own power.
     - lane_long (``burst_energy_ratio``, ``awake_ns``) and ``test_link``
       case ``tool_burst_awake_time``. In the CI run of commit 13b039a the
       logic kept ``en_bias`` high for 1208 to 1216 ns around a burst, and the
       ratio was 1.96 to 1.97.
   * - P1
     - major
     - A second FREQ and the training bursts moved the held code to codes
       whose frequency was never measured.
     - A frequency-only training, an aim at the code that holds 500 MHz, the
       points within two codes of it each from its own start, a second
       frequency-only training that must end on a point, and the full training
       from that code with FREQ cancelled. The bench fails when the held code
       leaves the points.
     - lane_long and lane_short print ``freq_dco_code``, ``dco_code_min`` and
       ``dco_code_max``. In the CI run of commit 13b039a the held code stayed
       at 574 at tt, moved from 536 to 535 and back at ss and stayed at 519 at
       ff, each a measured point.
   * - P5
     - major
     - link_model and lane_long each characterised every corner, and the
       locked rows read link_model.
     - lane_long prints the jitter tolerance and the burst energy from its own
       characterisation, link_model serves ``make params`` only, and the
       dco bench's carries and the full table are make targets.
     - The locked rows ``jtol_1mhz`` and ``burst_energy_ratio`` read lane_long.
