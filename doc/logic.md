# Clock generator logic

`isospan_logic` is the digital part of the clock generator. After reset it waits for the bias, picks the oscillator band and the pump trim by counting `tick` against the reference, closes the loop and reports lock. While the loop runs it drives the phase selects of the mux, which give the down-spread when SSC is on. It is synthesisable SystemVerilog on the sky130 high-density cells, one module a file in `rtl/`.

| File | Module | Clock | Function |
|---|---|---|---|
| `isospan_logic.sv` | isospan_logic | | top, joins the modules below |
| `sequencer.sv` | sequencer | ref | bias wait, band search, gain trim, close loop, fail state |
| `freq_counter.sv` | freq_counter | ref and tick | counts tick over 256 or 1024 reference cycles |
| `band_search.sv` | band_search | ref | keeps the band whose count is closest to 768 |
| `gain_trim.sv` | gain_trim | ref | pump trim code from the low and high tap counts |
| `lock_detect.sv` | lock_detect | ref | lock and loss of lock from up, dn and the tick count |
| `regs.sv` | regs | ref | register port, status, spread settings handed to tick |
| `profile.sv` | profile | tick | triangular k profile |
| `mash2.sv` | mash2 | tick | MASH 1-1, described in the step logic page |
| `step_ctrl.sv` | step_ctrl | tick | idle select, parity request, step spacing |
| `reset_sync.sv` | reset_sync | either | asynchronous assertion, release on the second edge |
| `sync2.sv` | sync2 | either | two-flop synchroniser |
| `delay_chain.sv` | delay_chain | | four kit delay cells in series |
| `sky130_fd_sc_hd__dlygate4sd3_1.sv` | kit cell | | black box for synthesis, delay model under `SIMULATION` |

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clock | in | 1 | 25 MHz reference |
| tick | in | 1 | fvco/10 from div30 |
| rst_n | in | 1 | asynchronous reset, low active |
| up, dn | in | 1 each | PFD outputs, for the lock detector |
| reg_write | in | 1 | register write strobe, sampled on ref_clock |
| reg_address | in | 3 | register address |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of the addressed register |
| rstb | out | 1 | reset of div30 and the mux, low during the ref-domain reset |
| band | out | 3 | oscillator band, code 0 fastest |
| trim | out | 5 | pump trim code |
| cal | out | 1 | forces vctrl to vcal while high |
| sel_lo, sel_hi | out | 1 each | calibration tap, mid when both are low |
| se, so | out | 3 each | even and odd mux codes |
| odd_req | out | 1 | 1 selects the odd mux |
| lock | out | 1 | loop in lock |
| cal_fail | out | 1 | calibration failed, loop left open |

The parameters `BIAS_CYCLES` (16,000, which is 640 µs) and `TAP_CYCLES` (800, which is 32 µs) set the two waits in reference cycles. The first wait covers the ring's bias filter, whose time constant is about 86 µs: after 7.4 time constants its residue moves the ring by about 1.5 MHz, well inside one band step.

The sequencer's wait counter is as wide as its longest wait needs (`$clog2`), so a longer wait such as 20,000 cycles is counted in full. Elaboration stops with an error in Icarus, Yosys and Verilator when a parameter does not fit the logic.

| Parameter | Module | Stops the elaboration when |
|---|---|---|
| BIAS_CYCLES, TAP_CYCLES, BAND_CYCLES | sequencer | a wait is below one cycle |
| TAP_CYCLES | sequencer | it is 64 cycles or less, the counter's timeout, so that an aborted count could still be ending when the next starts |
| REACH_COUNT | sequencer | it does not fit the 14-bit count |
| SHORT_WINDOW, LONG_WINDOW, TIMEOUT | freq_counter | a window is below one cycle, the long window is the shorter, or the timeout is below two cycles |

## Start-up sequence

The sequencer runs on ref. It holds `cal` high with the mid tap selected from reset until the loop is closed. Every count starts at least 32 µs after the tap last changed, because vcal reaches C1 through the ladder and R with a time constant of up to 4 µs.

| State | Code | Tap | What it does | Reference cycles |
|---|---|---|---|---|
| BIAS_SETTLE | 0 | mid | waits for the bias | 16,000 |
| SEARCH_TAP | 1 | mid | waits after the tap change | 800 |
| SEARCH_BAND, SEARCH_COUNT | 2, 3 | mid | sets band 0 to 7 in turn and counts each | 8 × (16 + 256 + about 6) |
| SEARCH_PICK | 4 | mid | sets the best band, or fails | 1 |
| LOW_TAP, LOW_COUNT | 5, 6 | low | waits, then counts | 800 + 1024 |
| HIGH_TAP, HIGH_COUNT | 7, 8 | high | waits, then counts | 800 + 1024 |
| TRIM_PICK | 9 | high | computes the code, or fails on the gain or on 750 MHz outside the tap counts | 33 |
| CLOSE_TAP | 10 | mid | waits on the mid tap, which is near the lock point | 800 |
| RUN | 11 | | `cal` low, lock detector and SSC enabled | |
| FAIL | 12 | mid | `cal_fail` high, `cal` stays high, loop open | |

A cold start reaches RUN about 940 µs after reset. A band override skips the search and a trim override skips the two trim counts. Writing the restart bit starts again at SEARCH_TAP and aborts any count in progress: the counter closes its window and drops the count, and the next count opens 800 cycles later in a fresh window. A restart written during the bias wait leaves that wait to run its length.

The band search keeps the band whose 256-cycle count lies closest to 768, ties going to the lower code. It fails when that count is more than 46 away from 768, which is 6 % of 750 MHz. The trim takes the count step between the two 1024-cycle counts and tries the codes 0 to 31, one a cycle, keeping the first code with the least distance of step × (8 + code) from 6144. A step outside 160 to 737 (130 to 600 MHz/V) fails. The kept band must also put 750 MHz between its taps: the low-tap count must be at most 3072 and the high-tap count at least 3072, or the sequencer stops in FAIL. The hold budget is in volts, and the 6 % window alone is 0.094 V at 480 MHz/V but 0.27 V at 167 MHz/V, so the window stays only as the check for a dead or far-off ring. This is the shared rule of `model/trim.py` (`calibrate`) and `model/loop.py` (`search_and_trim`) exactly, on the logic's own counts.

The counter opens a window of whole reference cycles in the ref domain and counts tick edges while the synchronised window is high, so a count is within one of the ideal value. The tick side is a 14-bit incrementer, which must run at the fastest band's tick rate during the search (about 130 MHz at ff and −40 °C). If tick never runs, the count reads zero after a timeout of 64 reference cycles, so a dead oscillator ends in `cal_fail` instead of a hung search.

## Lock detection

The detector samples up and dn with ref delayed by four `sky130_fd_sc_hd__dlygate4sd3_1` in series. A cycle is clean when both are low. It also samples dn, delayed by its own chain of four cells, at the undelayed ref edge, and counts a high as a failed cycle. When fb leads ref, up and dn both end a reset pulse after ref and the delayed samples see nothing, so without this sample a VCO held fast would read as lock between its cycle slips.

| Rule | Value |
|---|---|
| lock | 64 clean cycles in a row |
| loss | 4 failed cycles in a row, or a 256-cycle tick count more than 7 away from 768 (1 %) |
| delay of the chain | about 1.4 ns at ff and 3.9 ns at ss |

In lock, tick is exactly three times the reference whatever the spread, so the count check needs no correction for SSC. The samples reach the ref domain one cycle later, so lock rises two reference edges after the 64th clean cycle. A loss sets a sticky flag in the status register. The detector then starts counting clean cycles again, and the band and trim are kept.

The chain delay at ff must exceed the longest reset pulse, the phase error of the spread and the setup time together. Synthesis keeps the delay cells as black boxes, so the flow places the kit's cells. The delayed ref clocks the two late-sample flops, so the flow needs it as a clock generated from ref, and the path from those flops to the next ref edge has almost a whole reference period.

## Registers

The register port is parallel and synchronous to ref_clock. A write takes `reg_address` and `reg_write_data` on the rising ref edge where `reg_write` is high. `reg_read_data` follows `reg_address` combinationally.

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | control | 0 | read, write | 0 | SSC enable |
| | | 1 | write | | restart the calibration (reads 0) |
| | | 2 | write | | clear the loss flag (reads 0) |
| 1 | overrides | 2:0 | read, write | 0 | band |
| | | 3 | read, write | 0 | band override enable |
| | | 8:4 | read, write | 0 | trim code |
| | | 9 | read, write | 0 | trim override enable |
| 2 | depth | 15:0 | read, write | 23593 | peak k in 2.14 fixed point (1.44, which is 4800 ppm) |
| 3 | period | 15:0 | read, write | 825 | profile period in fb cycles (33 µs) |
| 4 | status | 0 | read | | lock |
| | | 1 | read | | loss flag, set on a loss of lock |
| | | 2 | read | | cal_fail |
| | | 3 | read | | calibration done |
| | | 6:4 | read | | band |
| | | 11:7 | read | | trim code |
| | | 15:12 | read | | sequencer state |
| 5 | count low | 13:0 | read | | count at the low tap |
| 6 | count high | 13:0 | read | | count at the high tap |
| 7 | count last | 13:0 | read | | last count of any window |

SSC runs only while the sequencer is in RUN, so you can set the enable bit before calibration ends.

## Spread profile

The profile gives k(n) = floor(2 × depth × min(n, P − n) / P) in cycle n of a period of P fb cycles, with 16 fractional bits, which is the model's profile exactly. It rises by the slope and its remainder each cycle and falls the same way, so it returns to zero at the end of each period with no drift. The slope is computed by an 18-cycle serial divider on tick whenever new settings arrive.

The profile prepares each step over the three ticks of a divider cycle, because advance comes on every third tick. The first tick after an advance adds and subtracts the slope and its remainder, the second corrects for the remainder's carry and finds the turning points, and the advance itself only selects the prepared values. No tick therefore carries two additions in a row, and k still changes only on advance, to the same value as before. The test `tests/test_logic_profile.py` holds k to the model's profile on every tick through depth and period changes.

Enable, depth and period are taken only where k is zero at the start of a period. A change written in mid-profile therefore waits for the end of the running period, and turning SSC off lets the running period finish before mash2 clears its accumulators. Depth values of 2.0 and above are clamped to 1.99994, which keeps the modulator output within −1 to 3. A period below 2 is taken as 2.

## Clock domains and reset

The profile, mash2 and step_ctrl run on tick with an enable once per fb cycle. Every signal that crosses between ref and tick goes through a synchroniser or a handshake.

| Signal | From | To | Crossing |
|---|---|---|---|
| rst_n | pin | ref | reset_sync, asserted at once, released on the second ref edge |
| tick-domain reset | ref reset | tick | reset_sync on tick |
| count window | ref | tick | sync2 |
| end of count | tick | ref | toggle through sync2, then the stopped count is read |
| spread settings | ref | tick | request and acknowledge toggles through sync2, bundle held stable |
| up and dn samples | delayed ref | ref | registered again on the next ref edge |
| early dn sample | dn chain | ref | two flops on ref |

Every flop has an asynchronous reset. rst_n resets the whole logic with no clock running, so a stopped divider can't hold the selects unknown. The tick domain leaves reset on the second tick edge after the ref domain does.

## Verification

`make logic` runs the logic bench under `signoff sim` at tt. `benches/logic.py` first fits the ring, pump and filter at the run's corner in the same run (`benches/logic_fit.py`). It then builds the logic once in Icarus and runs the cocotb cases of `tests/cocotb_logic.py` in three simulations, one for each delay of the kit cell, and the three reset cases of `tests/cocotb_logic_reset.py`, each in its own simulation so that every flop starts unknown. It prints `failures` (failed cases that are not listed misses) and `reset_unknowns` (unknown output bits after reset, with every register address read), and exits non-zero when the fit fails or a simulation leaves no results. Both rows of the bench name tt alone, so `signoff` runs it at tt only and never at ss or ff.

`make coldstart CORNER=ss` runs the cold start bench, `benches/coldstart.py`, at one corner. It makes the same fit at that corner, runs the cocotb case `cold_start` with the corner's delay cell and prints `cold_start_failures`, which the row `cold_start_failures` holds to 0 at tt, ss and ff. While you work, `python3 benches/logic.py --fit FILE --only CASE ...` runs some of the cases on the fit file of an earlier run (`logic_fit_tt.json` in its folder), and `benches/coldstart.py --fit FILE` does the same for the cold start. A committed corner file in `model/corners/` is a record of the model bench's run and is read by neither bench.

The loop around the logic is the model's edge-by-edge `LoopModel`, stepped under the logic's band, trim and selects. During calibration, when vctrl is forced to a tap, tick comes from a clock at the frequency of that band and tap. The fit gives the cases what they read and nothing more.

| Fitted part | Run |
|---|---|
| each band at the mid tap | the model bench's search run of the eight bands (`search_part`) |
| kept band from 0.5 to 1.2 V | the model bench's ring run of the other six grid points (`curve_part`), band by the shared rule |
| pump currents and PFD reset pulses | the pump bench's decks at the rule's code, at the band's 750 MHz point |
| R, C1 and C2 | the filter's AC fit |

A band that the fit did not sweep is known only at the mid tap, and a case that asks for it elsewhere fails. The fit has no phase spacing, mux step or noise, which these cases do not read. The cases that need a particular gain or band plan use plan figures with straight band curves through the mid tap instead.

| Figures | Bands at the mid tap | Gain | Pump unit | Reset pulse |
|---|---|---|---|---|
| plan tt, 1.8 V | 874.6 MHz / 1.045^band | 250 MHz/V | 2.5 µA | 250 ps |
| plan ss, 1.71 V | 777 MHz / 1.05^band | 210 MHz/V | 2.5 µA × 0.95 | 450 ps |
| plan ff, 1.89 V | 1000 MHz / 1.045^band | 420 MHz/V | 2.5 µA × 1.05 | 200 ps |

The plan figures use R = 11 kΩ, C1 = 240 pF and C2 = 8 pF. The delay of one kit delay cell is 600 ps in the tt cases, 975 ps in the ss cases and 350 ps in the ff cases, which gives the chain delays of the lock detection section.

| Case | Figures | Checks | Result |
|---|---|---|---|
| cold_start (coldstart bench) | fitted at the corner | band is the rule's pick from the logic's counts, each count within 1 of ideal; cal_fail exactly where the rule sets it, with its reason; code equals the rule; taps mid, low, high, mid with each count 32 µs or more after its tap change; lock, then 600 cycles with no loss; lock rises exactly after 64 clean cycles | see the cold start table |
| ssc_depth_period | fitted tt | default depth and period: net steps in every 825-cycle window, peak of the 50-cycle average, peak spacing, spread from the model's frequency over ten cycles | 594 steps a period (594 expected), peaks 1.40 to 1.42, spacing 835 and 825, 4888 ppm, no loss |
| lock_rules | fitted tt | up held 5 ns longer at the detector for 3 cycles keeps lock, for 4 cycles loses it on the fourth, loss flag set and cleared, lock returns after 64 clean cycles | pass |
| count_off_loses_lock | fitted tt | one extra tick pulse every 64 cycles (count 0.5 % high) keeps lock, one every 16 cycles (2 %) loses it within two windows, with every pump cycle clean | loss 130 cycles after the change |
| restart_recalibrates | fitted tt | the restart bit written in lock opens the loop, runs the search and trim again and the loop locks again, with the rule's band and code | counts 915 to 721 again, band 5, code 10 |
| restart_in_search_count | plan tt | restarts 0, 100 and 254 cycles into band 0's count, 128 into band 7's and 255 into band 3's; every search after a restart counts its bands in turn, each within 1 of ideal; then the rule's band and code, and trim counts within 1 of ideal | 5 counts aborted, pass |
| restart_in_low_count | plan tt | as above, restarts 0, 1, 100, 200, 1020 and 1023 cycles into the low-tap count | 6 counts aborted, pass |
| restart_in_high_count | plan tt | as above, restarts 0, 200, 512 and 1023 cycles into the high-tap count | 4 counts aborted, pass |
| restart_in_lock_count | plan tt | as above, restarts 0, 128 and 254 cycles into the lock detector's count with the loop closed, then lock | 3 counts aborted, lock |
| restart_in_bias_wait | plan tt | a restart 100 cycles into the bias wait leaves it running; the first count starts after 16,800 cycles | pass |
| reach_low_outside | plan tt, 200 MHz/V, bands 9 % apart | band 3 at 781 MHz, so 751 MHz at the low tap: cal_fail, loop open, no lock | tap counts 3076 and 3322, cal_fail |
| reach_low_inside | as above | band 3 at 779 MHz, so 749 MHz at the low tap: code equals the rule, lock | tap counts 3068 and 3314, code 17, lock at 0.705 V |
| reach_high_outside | as above | band 3 at 719 MHz, so 749 MHz at the high tap: cal_fail, loop open, no lock | tap counts 2822 and 3068, cal_fail |
| reach_high_inside | as above | band 3 at 721 MHz, so 751 MHz at the high tap: code equals the rule, lock | tap counts 2830 and 3076, code 17, lock at 0.995 V |
| start_invalid_select | fitted tt | mux starting from codes 7 and 6, search finishes | pass |
| start_complementary_pair | fitted tt | mux starting from p0 and p5 with clk_div stopped until reset, search finishes | pass |
| ssc_off_no_step | fitted tt | SSC on for 1.5 profiles, then off: steps end with the running period, none in the next 10,000 cycles | last step 377 cycles after the write, 0 steps |
| depth_clamp_period_change | fitted tt | depth of all ones: largest k and modulator outputs; period 600 written 400 cycles into a profile | k 1.99994, outputs −1 to 3, periods 825, 600, 600 |
| gain_too_low, gain_too_high | plan tt | 110 and 640 MHz/V: cal_fail, loop open, no lock | pass |
| no_band_in_reach | plan ff | bands 1300 MHz / 1.05^band: cal_fail, loop open; band 0 counted at a 130 MHz tick | counts 1331 to 946, cal_fail |
| trim_at_supply_low | plan ss | 450 MHz/V at 1.71 V: code equals the rule on the logic's counts and on the ideal frequencies | counts 2768 and 3293, code 4 |
| fast_vco_no_lock | fitted tt, ss chain | VCO held 0.9 % fast for 3000 cycles with the longest chain: no lock | longest clean run 11 cycles, no lock |
| full_depth_ff | plan ff, ff chain | depth 1.44 for three profiles with the plan's ff gain and reset pulses and the shortest chain: no loss | longest pulse 555 ps against 1400 ps, no loss |

| Reset case | Clocks | Unknown output bits |
|---|---|---|
| clocks_still | ref and tick held low, rst_n low | 0 |
| ref_running_tick_still | ref running, tick held high, reset released | 0 |
| reset_after_tick_stops | both clocks run, tick stops high, then reset | 0 |

The figures above come from `signoff sim signoff/isospan.toml logic --corner tt` at commit 24f6a7d, on the extracted ring and the schematic bias, pump, PFD and filter. It gave `failures = 0` and `reset_unknowns = 0` and met both rows, with 23 cases in 3.1 CPU minutes (186 s wall), of which the fit took 44 s. The same command at ss and ff at commit f46bb89, which sign-off does not run, fits at that corner: at ss every case passed, and at ff three cases that expect the calibration to pass on the run's fit (start_invalid_select, start_complementary_pair and restart_recalibrates) failed, for the cause of the cold start at ff.

The cold start table comes from `signoff sim signoff/isospan.toml coldstart --corner C` at commit f46bb89, on the same netlists, one corner at a time.

| Corner | Search counts, band 0 to 7 | Band | Tap counts | Code | Result | CPU time |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 °C | 915 to 721 | 5 | 2883 and 3230 | 10 | lock 2.98 µs after close at 0.852 V | 1.2 min |
| ss, 1.71 V, 125 °C | 746 to 566 | 0 | 2860 and 3081 | 20 | lock 5.98 µs after close at 0.937 V | 1.0 min |
| ff, 1.89 V, −40 °C | 1109 to 910 | 7 | not counted | | cal_fail: band 7 counts 910, 142 from 768 | 1.2 min |

The case at ff fails and stays in, so the row `cold_start_failures` misses there with 1. Band 7 at ff also runs at 817.5 MHz at the low tap in that run's fit (3348 counts), so it would fail the tap check as well; the failure note on the band search at ff gives the cause. At ss the high tap holds 750 MHz by 9 counts (2.2 MHz).

`python3 -m pytest -q tests/test_logic_lint.py` lints both tops with Verilator (every warning on) and synthesises `isospan_logic` with Yosys `read_slang`. It requires no latch, at least 400 flops and the eight delay cells kept. `tests/test_logic_bench.py` checks the bench's counts on recorded results, including a truncated results file, a garbled reset report and a case that did not run, all of which must fail. `tests/test_logic_whole.py` runs the reset test, runs it again on a copy patched with `tests/cases/planted_sequencer_sync_reset.patch` (which must leave the sequencer's outputs unknown while ref is still), and checks the bench's step average, peak finder, spread figure and clean-cycle rule on signals with known answers.

Each of these temporary edits, made in a copy, failed the case named.

| Temporary edit | Case that failed |
|---|---|
| early dn sample left out of the failed cycle | fast_vco_no_lock (lock read every 111 cycles) |
| band search keeps a tie (`<=`) | cold_start_tt (band 4 against the rule's 3) |
| profile takes new settings on any cycle | depth_clamp_period_change |
| synchronous reset in the sequencer | reset test (54 unknown bits) |
| sequencer keeps a band without the tap check | reach_low_outside and reach_high_outside (band kept with 750 MHz outside its taps) |

The planted fault `tests/faults/lock_loss_short.patch` compares the loss counter one short, so three failed cycles drop lock. The lock_rules case fails on it, which fails the `logic_bench` row: on a copy of commit 8d8c133 with the patch applied, `signoff sim signoff/isospan.toml logic --corner tt` gave `failures = 1` (lock_rules lost lock after three failed cycles), against 0 without it.

The lock_rules and count_off_loses_lock cases drive the detector's inputs directly, holding up high or adding a tick pulse, while the model's loop runs undisturbed. They test the detector's rules, not a fault that the loop itself would make.
