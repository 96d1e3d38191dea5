# Logic

The receiver logic is synthesisable SystemVerilog in rtl/, one module a file, under the top rudi_logic. It wakes and stops the lane, calibrates the DCO frequency, the slicer offsets and the start delay, deserialises the retimed slicer bits into 16-bit words, closes the bang-bang CDR onto the DCO fine code and checks PRBS7. Every code that the analog blocks need is held in a register, so a burst from SLEEP needs no acquisition.

| Module | Clock | Function |
|---|---|---|
| rudi_logic | | top, code multiplexers, received word, word count |
| rudi_regs | ref | register bus, held codes, word-domain copies |
| rudi_seq | ref | SLEEP, WARMUP, ARMED, RUN, stop sequence, calibration order, refresh |
| rudi_freq_acq | ref | band and fine-code search against the reference, refresh tracking |
| rudi_deser | clk_div | 8:16 for data and edges, word clock, clk_div edge counter |
| rudi_cdr | word | phase detector, vote, loop filter, sigma-delta, freeze handshake, word count |
| rudi_prbs7_chk | word | self-synchronising PRBS7 checker |
| rudi_offset_cal | word | slicer trim search |
| rudi_start_cal | word | start-delay search and tracking |
| rudi_sync, rudi_reset_sync | any | two-flop synchroniser, reset synchroniser |

## Clock domains and crossings

There are three clock domains. The reference clock (ref_clk, 125 MHz) always runs. clk_div (250 MHz) comes from the ring through clkbuf and stops whenever the ring is held, and the word clock (125 MHz) is clk_div divided by two in rudi_deser. No crossing waits on clk_div or the word clock to finish a transfer that the reference domain depends on, except the handshakes, which are started only while the ring runs and have time-outs.

rst_n is asynchronous and active low. Each domain has its own reset synchroniser that asserts at once and releases on the second edge of its clock, so a domain whose clock is stopped stays in reset. The word domain's reset also asserts when the sequencer abandons a handshake (see below).

The burst reset is rst_n and en_clk together, synchronised to clk_div. It holds the word clock divider, the word assembly, the word output, the word count and the PRBS checker from every clock stop until the second clk_div edge of the next ring start. en_clk changes only while the ring is held, so the release never meets a clock edge, and every burst starts with the first half of a word.

| Signal | From | To | Crossing |
|---|---|---|---|
| fire | wakedet (asynchronous) | ref | two-flop synchroniser |
| clk_div edge count | clk_div | ref | 16-bit Gray counter, two-flop synchroniser |
| release, freeze request | ref | word | two-flop synchronisers |
| data mode | ref | clk_div | two-flop synchroniser on rst_n, outside the burst reset; data mode rises on entering ARMED and falls with en_clk, both while the ring is held |
| freeze acknowledge | word | ref | two-flop synchroniser |
| cal request, cal acknowledge | ref, word | word, ref | two-flop synchronisers |
| search token | ref | word | two-flop synchroniser, changed only on entering ARMED |
| CDR code and fraction, start-delay proposal, word count, PRBS errors and lock, search state | word | ref | read only while the freeze acknowledge is high |
| calibrated trims and flags | word | ref | read only while the cal acknowledge is high |
| held DCO and start-delay codes, CDR gains, cdr_en, START_CAL, OFFSET_CAL | ref | word | copies frozen from the edge that raises a request |
| data and edge words | clk_div | word | same source, the word assembled on clk_div as the word clock falls and registered on its next rise |
| dco_code, trim outputs | word or ref | analog | multiplexer selected by a word-domain owner flag |

The word domain owns dco_code while the CDR runs and the trims while the offset calibration runs. It hands a code back only after the reference domain has copied its value, so the multiplexer never changes the output value. For the logic flow, ref_clk and clk_div are asynchronous to each other, and the word clock is a generated clock of clk_div divided by two. The word-domain results, the copies for the word domain and the code multiplexers are quasi-static, so they can be constrained as false paths with a maximum delay of one reference period.

## Register map

Registers are 16 bits in the reference domain. A write takes effect at the next ref_clk edge, and rdata is combinational from addr. Updates made by the logic win over a bus write in the same cycle.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | rw | 0x0010 | [0] wake (1 = be awake, 0 = sleep request), [1] train (write 1, reads 0), [2] prbs_clear (write 1, reads 0), [3] refresh_en, [4] cdr_en |
| 1 | STATUS | r, w1c | 0 | [1:0] state (0 SLEEP, 1 WARMUP, 2 ARMED, 3 RUN), [2] stopping, [3] trained, [4] freq_done, [5] offset_done, [6] start_done, [7] arm_timeout (sticky, write 1 to clear), [8] offset_out_of_range, [9] prbs_locked, [10] stop_timeout (sticky, write 1 to clear), [11] calibrating, [12] refreshing |
| 2 | CTLE_CODE | rw | 8 | [3:0] |
| 3 | DCO_BAND | rw | 7 | [3:0], written by frequency acquisition |
| 4 | DCO_CODE | rw | 512 | [9:0], written by frequency acquisition and at every stop |
| 5 | CDR_GAIN | rw | 0x6e | [3:0] proportional shift P, [7:4] integral shift I |
| 6 | SD_CODE | rw | 64 | [6:0] start-delay code, written at every stop; train sets 64 |
| 7..14 | TRIM d0..d3, e0..e3 | rw | 0 | [5] sign (1 raises the threshold), [4:0] magnitude |
| 15 | WARMUP_CYCLES | rw | 3 | reference cycles from the enables to arm; 0 is taken as 1 |
| 16 | ARM_TIMEOUT | rw | 2048 | reference cycles in ARMED; 0 disables the time-out |
| 17 | OFFSET_FLAGS | r | 0 | [7:0] one bit a slicer, in the order of TRIM |
| 18 | PRBS_ERRORS | r | 0 | errors of every burst since prbs_clear, saturating |
| 19 | WORD_COUNT | r | 0 | words delivered with word_valid in the last burst, saturating |
| 20 | REFRESH_PERIOD | rw | 128 | sleep between refreshes in units of 1024 reference cycles; 0 never refreshes |
| 21 | FREQ_TARGET | rw | 16384 | clk_div edges in 8192 reference cycles |
| 22 | START_CAL | rw | 0x044 | [3:0] words summed after the first of a burst, [11:4] deadband in transitions |
| 23 | OFFSET_CAL | rw | 16 | [4:0] words counted a trim step; 0 is taken as 1 |
| 24 | FREQ_ERROR | r | 0 | FREQ_TARGET less the last long count (two's complement, 61 ppm a count) |
| 25 | CAL_PENDING | rw | 7 | [0] FREQ, [1] OFFSET, [2] START pending; write to ask for or cancel each |
| 26 | CDR_FRACTION | r | 0 | [11:0] fraction of the frozen CDR integral at the last stop, in 1/4096 of a fine step |

The CDR integral at the last stop is DCO_CODE + CDR_FRACTION/4096, less one when bit 11 of CDR_FRACTION is set, because DCO_CODE holds the integral rounded to the nearest step.

## Wake and stop

The enables are flops set from the sequencer's next state, so they never glitch.

| State | en_bias, en_ctle | en_clk | arm | force | cal | Leaves on |
|---|---|---|---|---|---|---|
| SLEEP | 0 | 0 | 0 | 0 | 0 | wake, or the refresh period |
| WARMUP | 1 | 1 | 0 | 0 | 0 | WARMUP_CYCLES, then FREQ, OFFSET or ARMED |
| FREQ | 1 | 1 | 1 | 1 | 0 | acquisition done |
| OFFSET | 1 | 1 | 1 | 1 | 1 | calibration acknowledged |
| ARMED | 1 | 1 | 1 | 0 | 0 | synchronised fire, sleep request or ARM_TIMEOUT |
| RUN | 1 | 1 | 1 | 0 | 0 | sleep request |
| refresh warm-up | 1 | 1 | 0 | 0 | 0 | WARMUP_CYCLES, or wake |
| refresh | 1 | 1 | 1 | 1 | 0 | tracking done, or wake |
| stop handshake | 1 | 1 | 1 | 0 | 0 | acknowledge low |
| ring stop | 1 | 1 | 0 | 0 | 0 | next cycle |
| clock stop | 1 | 0 | 0 | 0 | 0 | next cycle |

en_clk rises with the bias at the start of WARMUP while the ring is held, so the clk_div divider leaves reset with no clock, and arm rises WARMUP_CYCLES later (24 ns by default), so fire starts cleared. arm stays high through RUN, because arm low resets fire and stops the ring.

The received words do not wait for the loops. From the first full word after the burst reset releases on the second clk_div edge of a burst, every word of a burst in data mode goes out with word_valid and is counted and checked by the PRBS checker, so the data of bit 40 after the wake edge and earlier is delivered. The loops stay frozen from each stop until the sequencer releases them on entering RUN, about 50 ns after fire. On release the CDR loads the held DCO code, and the integral, the sigma-delta and start calibration run. The stop sequence runs on every way out of RUN:

1. The sequencer waits until it sees the freeze acknowledge low in this run, so a level left from an earlier handshake cannot end this one.
2. It drops the release and raises the freeze request. The CDR drops the proportional term, freezes the integral, the sigma-delta and start_cal, word_valid falls and the word count stops, and a word later the CDR raises the acknowledge.
3. On the synchronised acknowledge the sequencer copies the frozen code, the start-delay proposal, the word count and the PRBS results, and releases the request.
4. The word domain lowers the acknowledge and hands the code back. All of this happens while the ring still runs.
5. arm falls, en_clk one reference cycle later, and the bias one cycle after that.

A stop takes about 100 ns from the sleep request to arm low (burst_tb). If the acknowledge does not arrive within 64 reference cycles, the sequencer sets stop_timeout, holds the word domain in reset until the next start and stops the ring with the held codes unchanged.

An ARMED exit that finds the synchronised fire high is taken as RUN, whatever made the sequencer leave. Fire must rise two reference cycles before the time-out edge to be seen. An exit with fire low skips the handshake, because the word domain has not run, and goes through ring stop and clock stop to SLEEP with every code unchanged. A time-out also sets arm_timeout and clears CTRL.wake, so the lane stays asleep until you write wake again.

## Calibration

After reset all three calibrations are pending, and writing train asks for all of them again. They run in the order FREQ, OFFSET, START. FREQ and OFFSET run at the next wake, after the warm-up, with the ring forced. The ring then stops and the lane warms up again into ARMED. START runs over the following bursts. You can ask for or cancel each with CAL_PENDING, for example to load characterised codes.

Frequency acquisition counts clk_div edges over reference windows. It searches the band by successive approximation at fine code 512 with 1024-cycle windows, compares the band found with the next one up, and keeps the one whose code-512 count is nearer the target. It then searches the fine code by successive approximation with 1024-cycle windows and finishes with 8192-cycle windows (61 ppm a count), stepping one code at a time until the count crosses the target, and keeps the nearer code. The result is the nearest code to within one long count, so its error is at most half a fine step plus 61 ppm, which is up to about 185 ppm with steps of 230 to 250 ppm. A full acquisition takes about 270 to 330 µs.

The CDR's integral path removes the rest in the first training burst, and its fraction is kept between bursts and dithered onto the code LSB by the sigma-delta, so the lane holds a frequency finer than a code step. The logic bench therefore judges the 100 ppm limit on the held frequency after the first training burst (8000 bits, about 500 words, two time constants of the integral path at the default gains), computed from DCO_CODE and CDR_FRACTION as the sigma-delta averages it. This is the frequency that every later burst starts from, and START searches over the same bursts. The bench also holds the acquisition alone to half its local fine step plus one long count, so an acquisition that lands a step or more off fails even though the integral path would pull it in. A frequency error of 185 ppm moves the phase by only 0.015 UI over the five words that start calibration sums, so START is not misled while the integral settles.

Offset calibration starts every slicer at zero trim, with cal set and the ring forced. It counts each slicer's decisions over OFFSET_CAL words (four decisions a word), sets the sign so that the trim opposes the majority, and raises the magnitude one step at a time until the majority changes. It then keeps that step or the one before, whichever split the decisions more evenly. A slicer that still has not changed at magnitude 31 is flagged in OFFSET_FLAGS and left at full scale. Data slicer k gives word bits k, k+4, k+8 and k+12, and the edge slicers follow the same pattern.

Start calibration sums the CDR's phase votes (late minus early transitions) over the first words of each burst. Late sampling means the ring started late, so the code falls. A search starts from the current code (64 after train) with a step of 16 codes (about 240 ps at the slow corner, less than half a UI), and halves the step every burst down to one. It is done after five bursts. From then on every burst moves the code by one step at most, and only when the sum is outside the deadband. The new code is taken at the stop and applies to the next burst.

The sequencer asks for a search with a token that start_cal compares with the last one it served. The token is set only on entering ARMED, where the word domain is idle and the last stop has reported the served token, so any number of requests (reset, train, CAL_PENDING) before a burst start exactly one search, and a request written during a burst starts its search after FREQ and OFFSET have run again. Cancelling START in CAL_PENDING before the next ARMED takes the token back, so a code that you load is kept. A search already underway when you cancel it runs to its end.

## CDR and PRBS checker

The phase detector compares each edge sample with the data bits on either side of it (edg[k] lies between dat[k] and dat[k+1]). An edge sample equal to the later bit means late sampling, equal to the earlier one early sampling. The majority over the 16 transitions of a word gives one vote. A late vote raises the fine code, because the ring then runs faster.

The integral path holds the fine code with 12 fractional bits. A vote adds 2^I/4096 of a step to the integral and 2^P/4096 of a step of proportional term, so the default gains (P = 14, I = 6) are 4 steps and 1/64 step. A first-order sigma-delta on the upper six fraction bits turns the fraction into a dither of the code LSB. A frozen CDR drives the integral rounded to the nearest step, and it keeps the fraction, so a code handed back unchanged restores the integral exactly at the next release.

The loop runs one stage a word period: the transitions are counted, then the vote updates the integral, then the proportional term and the dither give the code. The code therefore moves three word periods after the word that caused the vote is taken. Each word of delay widens the bang-bang dither by one proportional step of phase, which is 0.015 UI at the default 4 steps of 0.023%. The integral and proportional steps are plain increments or decrements, because a power-of-two step is added by first setting the bits below it.

The PRBS7 checker runs on the delivered words from the first word of a burst. It predicts every bit from bits n−7 and n−6. It registers the checks of a word, counts them a word later and acts on the counts a word after that. It locks after 64 correct bits, counts errors only while locked, and drops lock on a word with eight errors or more. A bit whose seven predecessors are all zero is not checked. Errors of a word are counted a word later and dropped if that word is all zero, because the idle line at the end of a burst breaks the recurrence for up to seven bits while PRBS7 never sends more than six zeros in a row.

## Refresh

With refresh_en set, the sequencer leaves SLEEP every REFRESH_PERIOD × 1024 reference cycles, warms up the bias, CTLE and clkbuf, forces the ring with arm and force, and lets frequency acquisition track from the held band and code. Tracking starts with 1024-cycle counts and jumps by a quarter of the error in long counts, then uses 8192-cycle counts and single steps until the count crosses the target. When the code would leave codes 64 to 959 it moves to the next band and searches its fine code again. The CTLE is enabled because the DCO table is measured with the bias loaded as in the top. A wake request during a refresh abandons it, stops the ring and goes on to WARMUP.

## Checks

`make rtl` runs every check below and fails if any of them fails or cannot run. It takes about 105 s.

The logic bench (benches/logic_bench.sh, the command bench logic_bench) also runs the reset test and every directed testbench but refresh_tb, and counts each testbench as one case, failed when it reports a failed check. refresh_tb stays in `make rtl` alone, because it costs about 50 s of the bench's 2 CPU minutes and the bench's long_sleep_drift case runs the refresh on the model. The whole bench takes about 72 s of CPU time.

| Check | Command |
|---|---|
| Lint | `verilator --lint-only -Wall -Irtl rtl/*.sv --top-module rudi_logic` |
| Synthesis | `yosys -p "read_slang rtl/*.sv --top rudi_logic; hierarchy -check -top rudi_logic; proc; select -assert-none t:$dlatch t:$adlatch t:$dlatchsr; synth -top rudi_logic; select -assert-none t:$_DLATCH_* t:$_DLATCHSR_*; check -assert"` |
| Reset test | `iverilog -g2012 -s reset_tb -o build/rtl/reset_tb.vvp rtl/*.sv tb/lib/*.sv tb/reset_tb.sv && vvp -n build/rtl/reset_tb.vvp` |
| Directed testbenches | the same for each tb/*_tb.sv |
| Timing estimate (not in `make rtl`) | `bash tb/estimate_timing.sh` |

The timing estimate maps the logic onto sky130_fd_sc_hd at ss_100C_1v60 with the flow's adder map and speed script, then runs OpenSTA with ideal clocks, no wires and no sizing, and prints the worst setup slack into the flops of each clock. It leaves reset recovery to the flow, which buffers the reset nets. It is a guide for design and no substitute for the logic flow.

The reset test asserts rst_n with an edge, holds clk_div and fire idle as in SLEEP, releases the reset and counts the output bits that are X or Z, reading rdata at all 32 addresses. It prints `reset_unknown_outputs = N`.

The directed testbenches run the logic against a behavioural lane (tb/lib/rudi_lane_stub.sv) with a ring whose frequency follows band, code, temperature and a process scale, a start path whose eye centre lies at start-delay code 70, a PRBS7 transmitter, and slicers with offsets and trims. tb/lib/rudi_harness.sv holds the bus tasks and monitors that every testbench shares. Its monitors check that the freeze handshake is complete whenever arm falls (except after a handshake time-out), that en_clk falls a cycle after arm and the bias a cycle after en_clk, and that arm and en_clk stay high through RUN. Each testbench prints its progress and ends with `NAME: checks = C failures = F`.

| Testbench | Cases | Checks |
|---|---|---|
| reset_tb | reset with clk_div and fire idle | 113 output bits |
| regs_tb | reset value of every register, two patterns written to every register, train | 84 |
| burst_tb | one 4000-bit burst from SLEEP with held codes: bit 40 delivered in a valid word, every bit right from bit 40 and from the 24th UI, word count equal to the words delivered, stop time | 15 |
| cdr_tb | 16000-bit bursts at +200 and −200 ppm, starts at both data edges | 30 |
| arm_timeout_tb | time-out on an idle line: no RUN, no release, no ring start, every register and code output unchanged, flag, wake cleared; a sleep request in ARMED on an idle line; then a clean burst | 95 |
| stop_race_tb | fire 0 to 3 reference cycles and 0.5 to 6.5 ns before the time-out, each followed by a clean burst | 244 |
| sleep_phase_tb | 24 bursts with sleep requests at random times (seed 20261) and random offsets within ±200 ppm: held code equals the rounded frozen integral, CDR_FRACTION equals its fraction, word count equals the words delivered and exceeds the running time, the code never moves while frozen, the ring never stops in RUN | 242 |
| offset_cal_tb | eight slicers in range, then two beyond the trim range | 54 |
| freq_acq_tb | acquisition at process scales 1.00, 0.91 and 1.09 | 33 |
| start_cal_tb | search from code 64, then 20 bursts of 6 ps start-path drift | 167 |
| refresh_tb | 0 to 105 °C from band 8 code 940 in 15 °C steps with bursts between, and a wake during a refresh | 92 |
| stop_timeout_tb | the ring dies in RUN: the stop times out, flags stop_timeout, keeps the held code and resets the word domain, and the next burst runs cleanly | 18 |
| training_tb | power-up training: states in the order WARMUP, FREQ, OFFSET, ring stop, WARMUP, ARMED, then START over seven bursts until trained | 49 |
| train_request_tb | train written with the first wake after reset, and again on the trained lane: START takes five bursts and ends within two codes of the eye centre; START cancelled and a code loaded: the code moves by at most one step a burst | 81 |

## Results

Run with `make rtl` (Icarus 13, Verilator 5.046, Yosys 0.69), behavioural lane stub, no transistor corner:

| Figure | Result |
|---|---|
| Verilator lint warnings | 0 |
| Latches, check problems | 0, 0 |
| Generic cells after synth | about 7700 |
| reset_unknown_outputs | 0 |
| Directed checks | 1204 in 13 testbenches, no failure |
| Frequency acquisition at scales 1.00, 0.91, 1.09 | −39, +15, −126 ppm from 500 MHz (234 ppm a step) |
| Offset residual, slicers in range | at most 1.1 mV with a 2 mV step and 0.3 mV noise |
| Start-delay search | within two codes of the eye centre after five bursts |
| Refresh from band 8 code 940 over 0 to 105 °C | within 119 ppm after every refresh, band 9 code 732 at 105 °C |
| First bit delivered, first right bit (burst_tb) | bit 19, bit 19 |
| Setup slack estimate at ss_100C_1v60, ref, clk_div, word | +0.35, +0.33, +0.63 ns (tb/estimate_timing.sh, no sizing) |

The fault tests/faults/cdr_phase_sign.patch swaps the early and late outputs of the phase detector. The loop then pushes the data samples onto the transitions, and every directed testbench that carries data fails (85 failed checks in all): arm_timeout_tb, burst_tb, cdr_tb, refresh_tb, sleep_phase_tb, start_cal_tb, stop_race_tb, stop_timeout_tb, train_request_tb and training_tb. Its `[[fault]]` entry rebuilds the logic bench with `make build/bin/logic_bench` in the patched copy and expects the row logic_failures to fail. On development parameter files, which are not committed, the patched bench reports failures = 18 of cases_run = 28 (9 directed testbenches and 9 model cases), against 0 without the patch.

## Design notes

Each entry gives a failure met while the logic was written, its cause and the fix.

**PRBS errors at the end of a burst.** burst_tb counted four errors on a clean burst. When the transmitter returns to a steady 0, the self-synchronising checker predicts ones from the last PRBS bits. Errors are now counted a word late and dropped when that word is all zero.

**Frozen code one step low.** cdr_tb at +200 ppm ended with the held code unchanged, because the frozen code truncated the integral. The frozen code is now rounded, and the load at the next release takes the rounding back out.

**Offset residual of a whole step.** Stopping at the first trim step that changed the majority left up to one step of residual. The calibration now keeps the nearer of the last two steps, judged by how evenly each split the decisions.

**Ring period rounded in the stub.** freq_acq_tb first reported a 187 ppm error where the logic saw none, because the stub's ring period was rounded to 1 ps (500 ppm of a 2 ns period). The stub runs at femtosecond precision.

**Word-domain paths three times too long.** A first timing estimate (tb/estimate_timing.sh) gave −7.5 ns in the word domain, −4.3 ns in the reference domain and −1.1 ns on clk_div. The word reached the word domain half a word period before its clock edge, the PRBS checker and the loop filter chained several wide adds in one cycle, and the acquisition decision and the sequencer's time-out compares did the same. A plain register now takes the word into the word domain before any logic, the checker, loop filter, offset decision and start-delay decision are pipelined, the acquisition judges a count over four cycles, the sequencer uses a down-counting timer, and the clk_div edge counter steps its upper bits on a carry decided a cycle ahead. The estimate then met at every clock.

**No reset at time zero.** The first reset test found 76 unknown outputs. The reset was held low from time zero without an edge, so the flops of the stopped clk_div and word domains never saw it. A power-up reset is an edge in the event-driven simulators, and the test now asserts it as one.

**Training asked for at the first wake.** Writing CTRL with train at the first wake after reset made START end after one burst near code 64. Reset had already sent a search token that the word domain had not yet served, and train toggled it back to the value that start_cal held. A CAL_PENDING write that cancelled START could not take back a token either, so a loaded code was still moved by a search. The sequencer now sets the token only on entering ARMED, from the token that the last stop reported as served (train_request_tb, and the logic bench's train_request case).

**Words from bit 57 to 75 only.** word_valid followed the CDR's release, which comes through the fire synchroniser, the sequencer and the word-domain synchroniser, so the first words of a burst were dropped and bit 40 was never delivered. The deserialiser and the word output now run from the burst reset, the first full word after the ring starts, and only the loops wait for the release. burst_tb now checks bit 40, and the logic bench judges every burst from bit 40.

**Frequency case at the fast corner.** The logic bench's frequency case held the acquired code to 100 ppm and failed at −122 ppm, while the acquisition's resolution is half a step of about 250 ppm plus one long count. The case now judges the held frequency after the integral path has settled, as described under Calibration, and holds the acquisition to its own resolution.

