# Logic

The receiver logic is synthesisable SystemVerilog in rtl/ under the top rudi_logic. It wakes and stops the lane, calibrates the DCO frequency, the slicer offsets and the start delay, deserialises the slicer bits into 16-bit words, closes a bang-bang CDR onto the DCO fine code and checks PRBS7. Every analog code is held in a register, so a burst from SLEEP needs no acquisition while the die moves by no more than 3 °C between bursts. Longer drifts need CTRL refresh_en, which is off at reset (RUDI receiver slice datasheet, Modes).

| Module | Clock | Function |
|---|---|---|
| rudi_logic | | top, code multiplexers, received words |
| rudi_regs | ref | register bus, held codes, word-domain copies |
| rudi_seq | ref | power-on count, wake and stop sequence, calibration order, refresh |
| rudi_freq_acq | ref | band and fine-code search, refresh tracking |
| rudi_deser | clk_div | 8:16 for data and edges, word clock, edge counter |
| rudi_cdr | word | phase detector, loop filter, sigma-delta, freeze handshake |
| rudi_prbs7_chk | word | self-synchronising PRBS7 checker |
| rudi_offset_cal | word | slicer trim search |
| rudi_start_cal | word | start-delay search and tracking |
| rudi_sync, rudi_reset_sync | any | synchronisers |

## Clocks and resets

The reference clock (ref_clk, 125 MHz) always runs, clk_div (250 MHz) comes from the ring, and the word clock is clk_div divided by two. Every crossing has a two-flop synchroniser, a Gray-coded counter or a four-phase handshake, and the quasi-static paths between the domains can be constrained as false paths with a maximum delay of one reference period. rst_n is asynchronous and active low. The burst reset (rst_n and en_clk) holds the word output and the PRBS checker from every clock stop until the second clk_div edge of the next ring start.

## Registers

Registers are 16 bits in the reference domain. A write takes effect at the next ref_clk edge. An update made by the logic wins over a bus write in the same cycle.

| Addr | Name | Reset | Contents |
|---|---|---|---|
| 0 | CTRL | 0x0010 | [0] wake (0 is a sleep request), [1] train (reads 0), [2] prbs_clear (reads 0), [3] refresh_en, [4] cdr_en |
| 1 | STATUS | 0 | [1:0] state (SLEEP, WARMUP, ARMED, RUN), [2] stopping, [3] trained, [4] freq_done, [5] offset_done, [6] start_done, [7] arm_timeout (write 1 to clear), [8] offset_out_of_range, [9] prbs_locked, [10] stop_timeout (write 1 to clear), [11] calibrating, [12] refreshing |
| 2 | CTLE_CODE | 8 | [3:0] |
| 3 | DCO_BAND | 7 | [3:0] |
| 4 | DCO_CODE | 512 | [9:0], taken from the CDR at every stop |
| 5 | CDR_GAIN | 0x6e | [3:0] proportional shift P, [7:4] integral shift I |
| 6 | SD_CODE | 64 | [6:0] start-delay code, taken from start_cal at every stop |
| 7 to 14 | TRIM d0 to d3, e0 to e3 | 0 | [5] sign (1 raises the threshold), [4:0] magnitude |
| 15 | WARMUP_CYCLES | 3 | reference cycles from the enables to arm (0 is taken as 1) |
| 16 | ARM_TIMEOUT | 2048 | reference cycles in ARMED, 0 disables the time-out |
| 17 | OFFSET_FLAGS | 0 | one bit a slicer, in the order of TRIM |
| 18 | PRBS_ERRORS | 0 | checker errors since prbs_clear, saturating (three for each wrong bit) |
| 19 | WORD_COUNT | 0 | words delivered in the last burst, saturating |
| 20 | REFRESH_PERIOD | 128 | sleep between refreshes in units of 1024 reference cycles, 0 disables the refresh |
| 21 | FREQ_TARGET | 16384 | clk_div edges in 8192 reference cycles |
| 22 | START_CAL | 0x044 | [3:0] words of a burst that start_cal sums, [11:4] deadband in transitions |
| 23 | OFFSET_CAL | 16 | [4:0] words counted a trim step, 0 is taken as 1 |
| 24 | FREQ_ERROR | 0 | FREQ_TARGET less the last long count (61 ppm a count) |
| 25 | CAL_PENDING | 7 | [0] FREQ, [1] OFFSET, [2] START pending, write to ask for or cancel each |
| 26 | CDR_FRACTION | 0 | [11:0] fraction of the CDR integral held with DCO_CODE, in 1/4096 of a step |

The next burst starts the CDR integral at DCO_CODE + CDR_FRACTION/4096, less one step when bit 11 of CDR_FRACTION is set, because DCO_CODE is rounded. A change of DCO_BAND or DCO_CODE by a bus write, FREQ or a refresh clears CDR_FRACTION, so the new code is loaded exactly.

## Wake and stop

After reset the sequencer holds the lane in SLEEP for a power-on count of 16384 reference cycles (131 µs), so that the bias core has started even after a reset released early on a 100 µs supply ramp. A wake that you write during the count is kept and taken when the count ends, and no refresh runs before it.

| State | en_bias, en_ctle | en_clk | arm | force | cal | Leaves on |
|---|---|---|---|---|---|---|
| SLEEP | 0 | 0 | 0 | 0 | 0 | wake or refresh, after the power-on count |
| WARMUP | 1 | 1 | 0 | 0 | 0 | WARMUP_CYCLES, then FREQ, OFFSET or ARMED |
| FREQ | 1 | 1 | 1 | 1 | 0 | acquisition done |
| OFFSET | 1 | 1 | 1 | 1 | 1 | calibration acknowledged |
| ARMED | 1 | 1 | 1 | 0 | 0 | synchronised fire, sleep request or ARM_TIMEOUT |
| RUN | 1 | 1 | 1 | 0 | 0 | sleep request |
| refresh warm-up, refresh | 1 | 1 | 0, 1 | 0, 1 | 0 | tracking done, or wake |
| stop handshake | 1 | 1 | 1 | 0 | 0 | acknowledge low |
| ring stop, clock stop | 1 | 1, 0 | 0 | 0 | 0 | two cycles, then one |

The loops are released on entering RUN. On every way out of RUN the sequencer raises the freeze request and, on the acknowledge, copies the frozen DCO code and fraction, the start-delay proposal, the word count and the PRBS results. arm then falls, en_clk two reference cycles later, so that a stop through the ring's two start flops ends first (`clock_stop_tb`), and the bias a cycle after that. Without an acknowledge within 64 reference cycles, stop_timeout is set and the held codes stay. An ARMED exit with fire high is taken as RUN, and one with fire low returns to SLEEP with the codes unchanged. An arm time-out also clears CTRL wake.

## Calibration

After reset all three calibrations are pending, and train asks for all of them again. FREQ and OFFSET run at the next wake with the ring forced, and START runs over the following bursts. You can cancel or ask for each in CAL_PENDING.

Frequency acquisition searches the band and the fine code by successive approximation on 1024-cycle counts of clk_div, then steps the code on 8192-cycle counts (61 ppm a count). Its error is at most half a fine step plus one count, which the CDR's integral removes in the first training burst.

Offset calibration steps each slicer's trim until the majority of its decisions changes, and flags a slicer that reaches magnitude 31.

Start calibration sums the CDR's phase count (late minus early transitions) over the first START_CAL[3:0] words of each burst. The count lags the words by two word periods, so the sum starts two words after the release. Late sampling lowers the code. A search starts with a step of 16 codes, halves it every burst and is done after five bursts. After that every burst moves the code by one step at most, and only when the sum lies outside the deadband.

Writing train sets SD_CODE to 64 at once and again on the next entry to ARMED, after any stop that has captured a proposal in between, so a search asked for during RUN still starts from 64. If you write SD_CODE or cancel START after train, your code is kept. Any number of requests before a burst start exactly one search.

## CDR and PRBS checker

The majority of the early and late transitions in a word gives one vote, and a late vote raises the fine code. The integral holds 12 fraction bits and moves 2^I/4096 of a step a vote, the proportional term is 2^P/4096 of a step, and a sigma-delta dithers the code LSB. A frozen CDR drives the integral rounded to the nearest step, and the register block hands the code and its fraction back at the next release.

The PRBS7 checker predicts every bit from bits n−6 and n−7 of the received stream, locks after 64 right bits, counts errors only while locked and drops lock on a word with eight errors or more. Because it is self-synchronising, a wrong bit is counted three times, at its own position and in the predictions of bits n+6 and n+7, so PRBS_ERRORS reads 3 for one wrong bit. Errors in an all-zero word are dropped, because the idle line after a burst breaks the recurrence.

## Refresh

With refresh_en set, the sequencer leaves SLEEP every REFRESH_PERIOD × 1024 reference cycles, forces the ring and lets frequency acquisition track from the held band and code, first with 1024-cycle counts and then with 8192-cycle counts and single steps. A code that would leave 64 to 959 moves the search to the next band. REFRESH_PERIOD 0 disables the refresh. A wake during a refresh stops it and writes back the band and code that the refresh has measured nearest the target, and goes on to WARMUP. Until a count shows a nearer code this is the code it started from, because its trial codes can lie far from the target. Each count gives a bound on its code's error: the measured error plus one count for a long window, plus 8 for a short one.

## Running the checks

`make rtl` runs Verilator lint, Yosys synthesis with a check for latches, the reset test and every directed testbench, and fails if any of them fails or cannot run. `bash tb/estimate_timing.sh` estimates the setup slack of each clock on sky130_fd_sc_hd at ss_100C_1v60 with ideal clocks and no wires, as a guide ahead of the logic flow.

You run the logic bench with `signoff sim signoff/rudi.toml logic_bench`. It runs the reset test, every directed testbench as one case, and the cases of tb/logic_bench.cpp on the Verilated logic and the link model at tt, ss and ff, and prints failures, cases_run, reset_unknown_outputs and cpu_s. A testbench that does not end with `NAME: checks = C failures = F` fails the bench. The fault tests/faults/cdr_phase_sign.patch swaps the phase detector's outputs and must make logic_failures fail.

The testbenches drive a behavioural lane (tb/lib/rudi_lane_stub.sv) through tb/lib/rudi_harness.sv, whose reset waits out the power-on count. Among them, power_on_tb writes a wake just after reset, refresh_wake_tb wakes after each code of a refresh that leaves band 8 and then sends bursts that must lock, and refresh_period_tb runs REFRESH_PERIOD 0 on a 16-bit refresh count.

## Results

These figures come from `make rtl`, `bash tb/estimate_timing.sh` and `signoff sim signoff/rudi.toml logic_bench` on commit 2412fa3, on the behavioural lane stub and the link model, with no transistor corner.

| Figure | Result |
|---|---|
| Lint warnings, latches, check problems, generic cells | 0, 0, 0, 8069 |
| reset_unknown_outputs | 0 |
| Logic bench failures, cases_run | 0, 36 (20 testbenches with 1552 checks, 16 model cases) |
| Logic bench cpu_s | 115 s, on a shared machine |
| Frequency acquisition at scales 1.00, 0.91, 1.09 | −39, +15, −126 ppm from 500 MHz |
| Refresh over 0 to 105 °C | within 119 ppm after every refresh, band 9 code 732 at 105 °C |
| Refresh cut by a wake after each of its first 13 codes | band 8 code 959 held after codes 1 to 12, band 9 code 611 (measured nearer) after code 13, every burst locked (refresh_wake_tb, `signoff sim signoff/rudi.toml logic_bench --corner tt` on the working tree after commit c571bc9) |
| First bit delivered, first right bit (burst_tb) | bit 19, bit 19 |
| Setup slack estimate, ref, clk_div, word | +1.11, +0.33, +0.60 ns |
