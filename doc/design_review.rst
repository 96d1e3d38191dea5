Design review findings
======================

The plan was reviewed before design work began, by reviewers who had only the
specification and the plan, and it was changed for every finding below. The
step (1 to 4 of the plan's build order) says when the covering test arrived.
Every run named here is on the schematic, and an item that is still open
stands in ``signoff/pending`` under the key given.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 34 6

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
     - ``lane_long`` at every corner fails when bit 127 is not captured. 88
       of 88 bits matched in the CI run of commit 13b039a.
     - 1
   * - R2
     - blocker
     - The phase budget stopped at UI 40, so start error and open-loop drift
       could push the sampling point out of the eye by bit 127.
     - Start error plus drift to bit 127 is budgeted against the eye width at
       the slicer's ±15 mV (0.12 UI in all), with f measured on transistors.
     - ``lane_long`` prints the sampling phase at bits 40 and 127, at most
       0.046 UI in the CI run of commit 13b039a.
     - 1, 2
   * - R3
     - blocker
     - A plain 10-bit DAC could not give a DCO step under 0.1% over its range,
       and a word-rate bang-bang loop failed jitter tolerance at that step.
     - A 4-bit band and a 10-bit fine DAC of ±12% range, so a step is at most
       0.03%.
     - ``dco`` (f and carry steps of the bands that hold 500 MHz) and
       ``jtol_1mhz_uipp`` of ``lane_long`` (model estimate). The range is
       −14.6% to +12.6% (``dco_budget``).
     - 2
   * - R4
     - blocker at ss
     - The start path characterised on a step fired 40 to 130 ps late on the
       real first edge, which peaks at only 30 to 45 mV.
     - The start path is characterised end to end on the real preamble at two
       or more start-delay codes.
     - ``lane_long`` characterises the start path on the preamble at
       start-delay codes 0, 64 and 127 and prints ``first_good_ui`` and the
       phase at bit 40.
     - 1
   * - R5
     - major
     - arm low cleared fire, so a RUN without arm stopped the ring 16 to 24 ns
       into every burst.
     - arm stays high through RUN, and the comparator turns itself off once
       fire is latched.
     - The lane deck keeps arm high, and the ``logic_bench`` case
       ``word_count`` checks every burst's words.
     - 2
   * - R6
     - major
     - A stop at any ring phase could cut a clock pulse, upset clk_div and
       corrupt the DCO code. An arm time-out racing fire lost a burst.
     - A stop sequence with a freeze handshake while the ring runs, a start
       gate that closes at stage 0's held state, and en_clk one reference
       cycle later. An ARMED exit with fire high is taken as RUN.
     - ``make ring_stop`` on commit 9e8e768 cut no clk_div pulse (at least
       0.981 of its median), with one 224 ps pulse on ck_e2 at ss open
       (``ring_stop_glitch``). ``logic_bench`` cases ``sleep_random_phase``
       and ``fire_before_timeout``.
     - 2
   * - R7
     - major
     - start_cal ran on training bursts only, while the start path moves 0.13
       to 0.42 UI over temperature, and a 1.25 UI span could pin at an end.
     - start_cal moves the code by at most one step every burst, the model's
       start latency has a temperature slope, and the span is at least 2 UI at
       ff.
     - ``logic_bench`` case ``long_sleep_drift`` (0 to 105 °C) and the
       temperature slopes of ``dco`` at every corner.
     - 2
   * - R8
     - major
     - Offset calibration with the CTLE outputs shorted trimmed the slicers to
       the idle level and never saw the CTLE's own offset.
     - cal turns off the first stage's tails, and the first stage's offset is
       budgeted and given to the model.
     - ``make ctle-offset`` (4.0 to 4.3 mV sigma at code 12, over budget,
       ``ctle_offset``) and ``make lane-offset`` (residual under 1 µV).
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
     - ``ctle_ac``, 22.96 and 1.14 dB at ss in the CI run of commit 13b039a.
     - 1
   * - R11
     - minor
     - Frequency acquisition over 1024 reference cycles could land 2000 ppm
       off.
     - The last steps count over 8192 reference cycles.
     - ``logic_bench`` case ``frequency_acquisition``.
     - 2

Second reading of the plan
--------------------------

A second reading of the plan raised three more cases, and each was taken into
the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - The DCO's temperature slope has no budget. Above about 290 ppm/°C a
       part trained at 0 °C near a band edge runs out of fine range by
       105 °C, and a 20 °C sleep at 100 ppm/°C puts 0.08 UI on bit 40
       against 0.05 UI left.
     - Bench the slope at every corner, refresh band and code during long
       sleeps, and test drift from a band-edge start.
     - ``dco`` (``temp_ppm_per_c``) and the ``logic_bench`` case
       ``long_sleep_drift``.
   * - S2
     - major
     - Warm-up is specified to 1% bias settling, but the ring needs its
       frequency within about 150 ppm. A 0.5% residue on the DAC current puts
       0.2 UI of error on bit 40, and no deck starts the ring from sleep.
     - ``warmup_ns`` runs until the ring is within the wake budget, and fails
       above the default warm-up.
     - ``sleep`` (``warmup_ns``, DAC current within 75 ppm by 24 ns).
   * - S3
     - major
     - A freeze acknowledge left high after a stop lets a later stop proceed
       on the old level. When data arrives just before an arm time-out, the
       ring stops with the acknowledge low, and the next time-out without data
       waits for ever in ARMED.
     - After fire, a stop request waits for the acknowledge to fall first. An
       ARMED exit without fire skips the acknowledge.
     - ``logic_bench`` case ``fire_before_timeout`` and the directed testbench
       ``stop_race_tb``.

Review of the first transistor lane
-----------------------------------

The landed lane was read block by block and its DCO path was simulated from
SLEEP. A second reading of the changed plan added H1 to H5. No requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 34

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
       switch.
     - ``sleep``, 15.7, 19.8 and 13.2 ns in the CI run of commit 13b039a and
       17.2 to 20.6 ns at the crossings. ``make lane_sleep`` on commit
       a607be4 matched 88 of 88 bits from SLEEP.
   * - L2
     - major
     - The DCO moved by 1089 ppm/mV because its reference followed
       vdd − Vgs over a resistor.
     - A supply-independent PTAT and Vgs/R reference for the DAC.
     - ``dco`` (``supply_ppm_per_mv``), 2.96, 9.48 and 6.96 ppm/mV in the CI
       run of commit 13b039a.
   * - L3
     - major
     - The DCO table came from a deck that loaded the bias with resistors and
       counted the first cycles, so the lane's ring ran 500 to 1200 ppm off
       the table.
     - The DCO path is characterised with its real bias loads, the model takes
       the first 40 periods, f is measured at the trained code, and model and
       lane are compared by sampling phase.
     - ``model_phase_error_ui`` (0.006, 0.003 and 0.005 UI, 0.016 UI short)
       and ``start_model`` (1.35, 0.37 and 2.29 ps), CI run of commit
       13b039a.
   * - L4
     - major
     - Band 0 at tt and band 2 at ss gave no clock.
     - The band current keeps every band above the level shifters' stop.
     - ``dco`` (``band0_oscillates``), 344.9, 316.5 and 401.5 MHz in the CI
       run of commit 13b039a, and 431.8 MHz at ff_hot_low.
   * - H1
     - blocker
     - 75 ppm at 24 ns needs every pole under 2.5 ns, which a 50 µA diode on
       2 pF of gates can't give, and a gate held in SLEEP is kicked through
       Cgd when its output switches on.
     - The DAC's cascode bias runs from an 80 µA branch while enabled, and no
       gate of the reference is switched at a wake.
     - ``sleep``, as for L1. ib, vcp, xl and vcn still take 2.7 to 3.0 ns at
       ss (DCO, start path and clock buffers, Open items).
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
     - The word domain stays frozen until released on entering RUN, an ARMED
       exit with fire low skips the handshake, and the handshake on leaving
       RUN is four-phase.
     - ``logic_bench`` cases ``arm_timeout_idle`` and
       ``fire_before_timeout``, and the directed testbenches
       ``arm_timeout_tb`` and ``stop_race_tb``.
   * - H4
     - major
     - CI's CPU budget did not hold the lane runs, the repeated
       characterisation and a full DCO table.
     - Cost each bench from one measured run, and make the full DCO table a
       target outside CI.
     - ``cpu_s`` of every bench. The CI run of commit 846f462 cost about 210
       CPU minutes (``ci_cpu_time``).
   * - H5
     - major
     - start_cal moves one step a burst, so a start path that drifted fast
       with temperature left too much start error after a long sleep.
     - The start path's slope is at most 2 ps/°C, a single sleep sees at most
       3 °C, and start_cal and the DCO refresh track longer drifts.
     - ``dco`` (``start_slope_ps_per_c``, at most 1.65 ps/°C in the CI run of
       commit 13b039a) and the ``logic_bench`` temperature cases.

Review of the wake, logic and model landing
-------------------------------------------

The landing that brought the wake from SLEEP, the logic and the link model was
read again with its CI run. W1 to W5, G1 to G5 and P2 to P4 are covered in
the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - major
     - The lane benches shared their characterisation through a store,
       against the rule that benches share no results, and without it the
       training rounds on transistors cost about 3000 CPU s a bench.
     - The store is gone, and each lane bench characterises its corner in one
       pass with no training rounds on transistors.
     - ``cpu_s``. The CI run of commit 846f462 took 42 minutes on 8 cores,
       each lane bench about 37 CPU minutes (``ci_cpu_time``).
   * - M1
     - major
     - The model's sampling phase took the start path and the ring's first
       cycles from a run at the lane's own codes, so the row checked
       consistency rather than prediction.
     - The start path runs at start-delay codes 0, 64 and 127, which the
       training never chooses, and the model interpolates. The DCO points come
       from their own starts on the DCO path.
     - ``model_phase_error_ui``, as for L3, on trained codes 49, 61, 57 and
       53.
   * - M2
     - major
     - A doubled injected sinusoid and a flipped sign of the recorded phase
       passed every case of ``test_link``.
     - ``test_link`` case ``jitter_sinusoid_at_sampling_instants`` checks a
       known sinusoid's amplitude, sign and phase at known sampling instants.
     - ``make test``. The case failed on each of the three slips applied to a
       scratch copy of ``model/link_sim.cpp``.
   * - M3
     - minor
     - The tolerance was judged only after bit 2000 of a settled loop.
     - ``jtol_burst_1mhz_uipp`` judges bits 40 to 1999 of 2000-bit bursts from
       the held codes after a wake, worst of 16 jitter phases, and the project
       row ``jtol_burst_1mhz`` holds it to at least 0.3 UIpp.
     - ``lane_long``, 0.525, 0.500 and 0.550 UIpp in the CI run of commit
       13b039a (model estimates, 0.02 UI rms random jitter).
   * - M4
     - minor
     - The 1e-12 estimate came from about 4000 phase samples, and the search
       assumed a pass and fail monotonic in amplitude.
     - Each settled point judges 100,000 bits, and two more points above the
       edge are run. A pass above a failure is counted in
       ``jtol_passes_above_failure`` and never raises the figure.
     - ``lane_long`` (``jtol_bits_simulated`` and the ``# method:`` lines)
       and the amplitude-search cases of ``test_link``.
   * - M5
     - minor
     - The burst energy counted a fixed awake time while the logic keeps
       ``en_bias`` high about 130 ns after the sleep request.
     - ``rudi_link burst`` times ``en_bias`` on the Verilated logic over one
       burst from SLEEP, with the lane's own power.
     - ``lane_long`` (``burst_energy_ratio``, 1.96 to 1.97 in the CI run of
       commit 13b039a, model) and ``test_link`` case
       ``tool_burst_awake_time``.
   * - P1
     - major
     - A second FREQ and the training bursts moved the held code to codes
       whose frequency was never measured.
     - A frequency-only training, an aim at the code that holds 500 MHz, the
       points within two codes of it, a second frequency-only training that
       must end on a point, and the full training from that code with FREQ
       cancelled.
     - ``lane_long`` and ``lane_short`` fail when the held code leaves the
       points (``dco_code_min``, ``dco_code_max``).
   * - P5
     - major
     - link_model and lane_long each characterised every corner, and the
       locked rows read link_model.
     - lane_long prints the jitter tolerance and the burst energy from its own
       characterisation, and link_model serves ``make params`` only.
     - The locked rows ``jtol_1mhz`` and ``burst_energy_ratio`` read
       ``lane_long``.

Repairs of the ring, the bias and the logic
-------------------------------------------

The findings W1 to W5, G1 to G5 and P2 to P4 of the same review were repaired
block by block. Every run named here is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - major
     - The ring's stage nodes and level-shifter nets had no wire load, and
       with 3 fF on each stage node 500 MHz sat on the last code at ss.
     - Every ring net carries its wire from a floorplan of four stages in a
       row, a0 and b0 returning over the row's length (60 µm, 9 fF). The DAC's
       input diode has 10 fixed units instead of 19, and stages 2 and 3 are
       wider so that the phases keep their spacing against the long return.
     - dco (``band_500mhz``, ``fine_position_500mhz``,
       ``phase_spacing_error_ps``) at tt, ss and ff and at the crossings.
       On tree 1a0e26d 500 MHz lay at fine positions 0.576, 0.479 and 0.474
       at tt, ss and ff and 0.407 to 0.585 at the crossings, with the slicer
       clocks within 8.6 ps of their places.
   * - W2
     - major
     - After a 100 ns ramp from 0 V the bias core took 6 to 20 µs to settle,
       because its start released at nanoamps.
     - XMst2, half of XM1 on core_n, ends the start pulse only at 20 to 40% of
       the core current. The sequencer holds the first wake for 16384
       reference cycles (P3).
     - power_up at tt, ss and ff (row ``power_up``): 0.30, 0.42 and 0.24 µs
       after a 100 ns ramp, 0 after 10 µs and 100 µs ramps, tree e1e3413.
   * - W3
     - major
     - The stop window opened about 540 ps after raw b1 at ss, so a stop cut
       stage 0 and left pulses of 364 to 386 ps.
     - The window is open while p7 and p4 are high, and start's fall reaches
       it only through two flops (P4). The set path lands 146 ps (ss) to
       500 ps (ff) before stage 0's next transition.
     - ring_stop at tt, ss and ff (row ``min_clock_pulse_ratio``), 16 stops in
       one run. On tree 9d48e67 the ratio was 0.970, 0.932 and 0.973, no stop
       cut a pulse, and ff_hot_low read 0.892 from the ring's short first
       periods after a start (``ring_first_cycles``).
   * - W4
     - minor
     - The stop latch had a released operating point in SLEEP, and decks
       clamped it with ``.ic``.
     - The latch is preset while en (from en_clk) is low, and every ``.ic`` on
       the latch is gone from the decks.
     - sleep at tt from an operating point with every enable low, tree
       0a76582: no p0 or clk_div edge before start, warmup 16.1 ns, wake errors
       0.0 ps and 0.0 ppm.
   * - W5
     - minor
     - The DCO path decks drove wakedet from 500 Ω with 22.5 fF, and the CTLE
       decks had a resistor or an NMOS diode on ib_dac.
     - wakedet is driven from the CTLE's 700 Ω into the slicer bank's 18 fF of
       wire and 70 fF of inputs, and ib_dac sees the DAC's own PMOS diode.
     - dco at tt on tree d5918ab: the start latency rose from 4.2186 to
       4.2368 ns and start_slope was 0.004 ps/°C.
   * - G1
     - major
     - A wake during a band-changing refresh left the search's trial code.
     - The refresh writes back the band and code it started from, or one
       that a count has since measured nearer the target (the architecture
       gives the start only; with the start alone, long_sleep_drift failed
       20 of 36 bursts, because every 150 µs sleep cut a refresh short).
     - ``refresh_wake_tb`` in logic_bench, a wake after each of 13 codes of a
       refresh from band 8 to band 9, then two bursts that lock; the held
       code must be the start or within 549 ppm. Before the fix 22 of 233
       checks failed. long_sleep_drift: 0 of 36 bursts failed, −303 ppm at
       105 °C (logic_bench at tt, working tree after commit c571bc9).
   * - G2
     - minor
     - start_cal summed one word fewer than START_CAL.
     - The sums start one word later.
     - ``start_words_tb`` at settings 1, 2 and 4 (8 of 15 checks failed
       before the fix).
   * - G3
     - minor
     - REFRESH_PERIOD 0 still refreshed after 0.54 s.
     - A refresh needs a non-zero period.
     - ``refresh_period_tb`` on a 16-bit count.
   * - G4
     - minor
     - A new DCO code was loaded with the stale CDR fraction.
     - Every change of band or code clears the fraction.
     - ``fraction_tb`` (a host write, FREQ and a refresh; 6 of 49 checks
       failed before the fix).
   * - G5
     - minor
     - train written in RUN did not restart START from 64.
     - The restart stays owed until the next entry to ARMED.
     - ``train_run_tb`` (2 of 30 checks failed before the fix).
   * - P2
     - major
     - The lane deck starts with the bias on and en_clk low, where the stop
       latch had a released operating point.
     - As W4, the ring's en pin presets the latch.
     - lane_long and lane_short fail if fire, p0 or clk_div moves before the
       wake edge, with no ``.ic`` on the latch.
   * - P3
     - major
     - A reset released halfway up a 100 µs ramp was not covered.
     - power_up includes the 100 µs ramp, and the power-on count is 16384
       reference cycles.
     - power_up, and ``power_on_tb`` in logic_bench (a wake written 15 cycles
       after reset is taken at cycle 16388).
   * - P4
     - minor
     - start's fall reached the window asynchronously.
     - start's fall passes a flop clocked from p1 and a flop clocked from p5,
       which changes a quarter period before the window opens.
     - ``make ring_stop_sweep`` at ss, tree 724e506: 41 stops in 1 ps steps
       across the first flop's clock edge, every one held alike with no runt.


Reading of the datasheet and notes
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 34

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - minor
     - The documents promised held codes after any sleep, an internal line
       common mode, and the undrawn slicer's trim range.
     - They give the 3 °C limit, DC coupling at 1.2 V and the drawn slicer's
       trim.
     - ``make slicer-trim``, extracted, commit 530ac77.
