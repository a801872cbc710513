Design review
=============

The plan was reviewed before any circuit existed, from the requirements and the plan alone. Concrete cases were worked through it at the worst corner, and only faults that could be shown with a failing case were reported. Every finding below was fixed in the plan before design started, and no limit was eased. The table gives, for each finding, the test or run that covers it and whether that test exists in the project now.

A second reading of the plan later added three cases (R1 to R3 below). Nothing was simulated for that reading, and each case was then checked against the design as it stands.

The first transistor loop was then read block by block with its netlists, benches and waveforms and a few short simulations, which gave DR16 to DR30, and the changes to the plan were read once more, which gave DR31 to DR35.

A third reading took the drawn ring, the logic's flow and the model's fits, and gave DR36 to DR53. Its findings on the drawn ring (DR36 to DR39, DR48, DR49, DR52 and DR53) set the plan for the next round of the oscillator, a regulated ring supply and a ring redrawn compactly with a coarse range, and stay open in ``signoff/pending`` until that round. The others are built.

Unless a status names another run, it comes from the whole ``signoff run signoff/isospan.toml`` of commit cc071c9, whose figures the whole ``.ci/run`` of commits 49477e9 and ad552c5 repeat for every row that both judge, with the ring extracted from its layout (capacitance only) and every other block on its schematic. A status that cites the whole run of a0ae80b describes the schematic ring with its estimated wire loads, before the ring was drawn.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - At ss the pump trim corrects the oscillator gain only, so the loop gain rises by 1.41 and the bandwidth reaches 1.5 MHz. At ff it falls to 0.63 MHz. A 5 µA trim step leaves ±9 %.
     - Serious
     - The pump's unit current is vref across a res_high_po matched to the filter R, and vref and the calibration taps come from one vdd ladder, so R, bias and supply cancel in Kvco × Icp × R. The trim has 5 bits in 2.5 µA steps.
     - Model bench at ss and ff with Icp from the pump bench at the chosen code; logic case of the trim at 450 MHz/V and 1.71 V.
     - ``pump.icp_ua`` is measured at every corner. The model bench gives a bandwidth of 0.916 to 1.129 MHz after trim at tt, ss and ff on the drawn ring (row ``bandwidth`` met; 0.951 to 1.001 MHz on the schematic ring, whole run of a0ae80b), and the logic case of the trim at 450 MHz/V and 1.71 V gives the rule's code.
   * - DR2
     - The bias gave three taps but the pump had one vcal input, so the gain trim forced the mid tap twice and measured zero gain. The ladder's source impedance made the settling time constant about 13 µs.
     - Serious
     - A 3:1 selector in the bias cell under sel_lo and sel_hi, a ladder Thévenin resistance of at most 5 kΩ, and a 32 µs wait before each count.
     - Bench ``calsettle`` (bias, cp and lpf stepping mid, low and high, vctrl within 1 mV of each tap when the count starts); logic-bench check of the select sequence.
     - Row ``cal_settle`` met at every corner and both temperature ends (at most 0.332 mV, at ss and 125 °C). The cold starts of the logic and coldstart benches check the tap sequence mid, low, high with every count at least 32 µs after its tap change.
   * - DR3
     - With bands 10 % apart, a gain down to 150 MHz/V and 6 % drift, a band chosen at 125 °C needed vctrl below the 0.5 V window edge at −40 °C.
     - Serious
     - Bands at most 7 % apart, local gain 200 to 450 MHz/V over the window, drift at most 4 %, and the row ``band_hold`` on ``vco.hold_margin_v``.
     - ``vco.hold_margin_v`` at every corner and both temperature ends; a model run in ``make sweep`` that calibrates at 125 °C and ramps to −40 °C with SSC on.
     - Open. Row ``band_hold`` is met at tt and ss (least 0.036 V at tt and 125 °C) and missed at ff (−0.1945 V at −40 °C, −0.1915 V at 125 °C), where the band kept at one end cannot hold 750 MHz at 125 °C (see DR17). Of the fix, the band step (at most 4.81 %) and the drift (at most 1.64 %) are met, while the local gain spans 101.8 to 565.5 MHz/V against 200 to 450. On the schematic ring the row was met everywhere (least 0.152 V, whole run of a0ae80b). The temperature ramp of ``make sweep`` is not built.
   * - DR4
     - Each spacing holds a stage delay and two buffer delays, and the row takes the largest of 200 values. The planned sigmas failed 12 ps with 16 to 21 % probability.
     - Serious
     - Pair sigma at most 2.6 ps (stage 2.0 ps, buffer 1.3 ps) and a nominal error of at most 1.5 ps.
     - Ring bench with 20 mismatch samples; a 200-sample run in ``make sweep``.
     - Open. On the drawn ring the row misses in one sample, 12.064 ps in sample 2 of 20 at tt, the others 5.60 to 11.54 ps, and the nominal error is 3.93 ps at tt, 3.58 ps at ss and 4.48 ps at ff, over the 1.5 ps budget (ring bench, extracted). The nodes carry equal wire but unequal coupling (``doc/failures/ring_phase_spacing_extracted.md``), which DR38 takes up. On the schematic ring the row was met (worst 6.92 ps, whole run of a0ae80b). The 200-sample run of ``make sweep`` is not built.
   * - DR5
     - The longest kit delay cell is 0.35 to 0.43 ns at ff while up or dn stays high for the SSC phase error plus the reset pulse, so 8 to 24 % of cycles read as failed and loss of lock was raised on a locked loop.
     - Serious
     - Four dlygate4sd3_1 in series (about 1.4 ns at ff), with the rule that the delay at ff exceeds the longest reset pulse, the SSC error and the setup time.
     - Logic-bench case with SSC at full depth for three profile periods, pulse widths from the model at ff.
     - Logic bench case ``full_depth_ff`` passes, with the longest pump pulse 555 ps over 5031 pulses against the plan's 1.4 ns chain and no loss of lock over three profile periods. In the routed logic the ref chain and its tree give 1725.9 ps at ff, a margin of 696.4 ps over the longest reset pulse, the SSC phase error of 488.7 ps, the pump input and the flop's setup (flow bench alone on ad1d4e8; the whole run of cc071c9 read 711.8 ps with the earlier 473.3 ps phase error, ``doc/flow.md``).
   * - DR6
     - A 5:1 select that powers up with no phase chosen, or with the idle mux holding the complement of the active phase, stops clk_div or the retiming clock for good, so reset is never clocked in.
     - Serious
     - Select codes decoded so that every code picks one phase, an asynchronous reset of the select, parity and retiming flops released through a synchroniser on tick, and a reset state of p0 and p1 with even selected.
     - Bench ``muxstart`` (invalid code and complementary pair); the step_ctrl reset test with tick held still; the Icarus reset test and cocotb cases of the full logic.
     - Rows ``mux_start`` and ``mux_start_count`` met at every corner and both temperature ends. The Icarus reset test of the whole logic (row ``logic_reset``) and the logic bench's cases from an invalid select and a complementary pair pass.
   * - DR7
     - odd_req, launched on tick, arrives 0.69 to 1.75 ns after a clk_div edge, so at some corner every step lands in the retiming flop's aperture and gives a runt or a lost edge.
     - Serious
     - Capture odd_req on clk_div at ``strobe``, four VCO cycles after tick, then retime on NOR(even, odd), with own TSPC flops fast enough for (0.9 − Dmax)T − 100 ps at ss.
     - Bench ``muxsweep``: odd_req arrival from 0 to 1.4 ns in 25 ps steps, every clk_div high and low time at least 0.35 T, exactly 30 edges per fb.
     - Rows ``mux_pulse``, ``mux_edges_min``, ``mux_edges_max`` and ``mux_step_faults`` met at every corner and both temperature ends (least pulse 0.365 T at ff and −40 °C), with every arrival from 0 to 1.4 ns covered at 25 ps in one short run a corner.
   * - DR8
     - The loop bench repeated every block bench before a 25-minute transistor loop and overran the 30-minute run limit.
     - Serious
     - The loop bench runs only the block simulations it needs, the transistor run is about 6 µs, the bench sets ``minutes = 60``, and the two-run substitute of the specification is the fallback.
     - A whole timed ``signoff run``, with each bench's CPU time recorded in the README.
     - The loop bench runs the specification's two runs at every corner, at most two simulators side by side. A corner takes 6.9 to 8.6 CPU minutes, 4.4 to 5.3 of them in the transistor run, and its longest run took 8.1 minutes. Each bench's time is in the README.
   * - DR9
     - After SSC is turned off the first MASH accumulator keeps its residue, so ±1 step pairs go on.
     - Minor
     - Both accumulators are cleared on disable.
     - mash2 unit test (no step in 10,000 cycles after disable); cocotb case of the full logic.
     - The mash2 unit test and the logic bench case ``ssc_off_no_step`` (no step in 10,000 reference cycles) pass.
   * - DR10
     - A depth of 2.0 or more gives k = 4, with only three ticks to place steps.
     - Minor
     - Depth is clamped below 2.0, and depth and period changes are taken at k = 0.
     - cocotb writes of all ones to depth and a period change mid-profile.
     - The logic bench case ``depth_clamp_period_change`` passes (k peaks at 1.99994, and the new period is taken at k = 0).
   * - DR11
     - A square-law starving device gives a local gain of 0.63 to 1.38 times the chord that the trim measures.
     - Minor
     - Linear V-to-I starving, local gain within ±10 % of the chord.
     - ``vco.slope_to_chord`` at 0.70, 0.85 and 1.00 V.
     - Open. Row ``vco_linearity`` is missed on the drawn ring, with a slope to chord of 0.842 to 1.152 (least at ss and −40 °C), since the chosen band flattens at the top of the window where the stage switches limit the edge. The coarse range of DR36 takes it up.
   * - DR12
     - cal_fail accepted gains of 100 to 125 and 500 to 600 MHz/V that the trim cannot reach.
     - Minor
     - cal_fail outside 130 to 600 MHz/V.
     - Logic cases at 110 and 640 MHz/V expecting cal_fail.
     - The logic bench cases ``gain_too_low`` and ``gain_too_high`` set cal_fail with the loop open.
   * - DR13
     - A PFD of kit flip-flops gives a reset pulse of about 0.55 ns at ss.
     - Minor
     - A budget of 150 to 500 ps at every corner, with own latches.
     - ``pump.reset_min_ps`` and ``pump.reset_max_ps`` at every corner and both temperature ends.
     - Rows ``pfd_reset_min`` and ``pfd_reset_max`` met at five of six runs on the drawn ring (215.7 to 348.5 ps) and not measured at ff and 125 °C, where the pump bench finds no band at 750 MHz. Met everywhere on the schematic ring (216.3 to 348.5 ps, whole run of a0ae80b).
   * - DR14
     - The mux window left out duty cycle and the NOR delay.
     - Minor
     - Budget against (0.9 − Dmax)T − 100 ps with Dmax from ``ring.duty``.
     - Bench ``muxsweep`` at ss.
     - Row ``mux_retime`` met at every corner and both temperature ends, least 116.5 ps at ss and −40 °C. The sweep's phases run at a duty of 0.55, above the largest ``ring.duty`` of 0.508.
   * - DR15
     - The band search visits band 0, about 1.3 GHz at ff and −40 °C, and a divider that drops edges reads low and can win the closest-count search.
     - Minor
     - div30 and the mux work at the fastest band at 1.2 V at every corner.
     - Bench ``divfast`` at each corner.
     - Row ``div_fast`` met at every corner and both temperature ends, with clk_div at 1.45 GHz (tt), 1.3 GHz (ss) and 1.6 GHz (ff). These lie above the fastest band at 1.2 V that the vco bench gave over its temperature and supply points on the schematic ring (1.00, 0.89 and 1.19 GHz, whole run of a0ae80b). That comparison has not been made again on the drawn ring.
   * - DR16
     - The ring's starving current includes currents mirrored from nbias, which moves the ring by about 3.5 GHz/V, and the bias cell's flicker gives about −71 dBc/Hz at 1 MHz and 190 ps rms against the 15 ps row.
     - Serious
     - Filter the offsets' nbias near 2 kHz, size the path's devices for flicker, and judge the path by its closed-loop integral.
     - Model bench ``jitter_ps`` at tt by source, with the path's ∂f/∂V simulated and its ``.noise`` taken (bench ``noise``).
     - Fixed. The estimate of the first ring gave 204.5 ps, the 2 kHz filter on the offsets brought it to 63.7 ps, a path built from eight whole units at eight times the current to 19.2 ps, and reference branches at twice their current with a long offset mirror to 13.07 ps (model bench at tt, schematic ring, whole run of a0ae80b). On the drawn ring, with the references at three quarters of their units and the steeper V-to-I, the model bench's estimate at tt is 10.78 ps, and the ring takes 11.57 mW at tt against its 12 mW row. Row ``jitter`` met.
   * - DR17
     - The band plan has no margin for corners or for layout: ``band_hold`` met by 1.7 mV at ss and 125 °C, least gain 130 MHz/V, largest 594.5 MHz/V, drift 5.09 %, band step 8.2 %.
     - Serious
     - One law for offset and V-to-I, a coarse range ahead of the bank, ring wire loads from a floorplan sketch, and the hold budget of DR32.
     - Every oscillator row at every corner and both temperature ends, with ``hold_margin_v`` of at least 30 mV (row ``band_hold_margin``).
     - Partly fixed. Extracted, every ring node carries about 61 fF of wiring against the sketch's 12 fF (equal within 0.35 fF over the ten nodes), and the first drawing reached 750 MHz at no corner. The starving devices are now 1.736 times as wide, the references at three quarters of their units, and the V-to-I steeper with a smaller offset. One band covers 720 to 780 MHz at tt, at ss at both ends and at ff at −40 °C, each at its corner's supply (least +8.88 MHz at ss and 125 °C), with the band step at most 4.81 %, the drift at most 1.64 % and the ring at 11.57 mW at tt (vco and ring benches, extracted). At ff, −40 °C and 1.71 V no band covers it. At ff and 125 °C band 7 stays above 789 MHz at 0.5 V and the cover misses by 69.27 MHz, and the gain rows (101.8 to 565.5 MHz/V), the linearity and the pushing stay missed, so the coarse range of the fix is still needed (``doc/failures/ring_extracted_speed.md``, ``ring_drawn_range.md``). DR36 plans it. On the schematic ring, with 12 fF of wire load from a floorplan sketch, ``band_hold_margin`` (least 0.152 V) and ``vco_drift`` (at most 1.72 %) were met at every corner and both ends, while the least gain of 136.4 MHz/V, the largest of 547.4 MHz/V and the band step of 7.22 % were missed (vco bench, whole run of a0ae80b). Two rings with range bits were tried on side branches before the ring was drawn. One lost ``band_hold`` and the other ``vco_gain_lock``, so neither was taken.
   * - DR18
     - At fixed vctrl the ring moves by −261 to −381 MHz/V with vdd, so 1 mV of supply ripple at 25 MHz gives a −42 dBc spur.
     - Serious
     - A starving current that follows vdd in part.
     - The vco bench prints the pushing at every corner and both temperature ends, held to ±50 MHz/V by an own row.
     - Open. The vco bench prints ``pushing_mhz_per_v`` and own row ``vco_pushing`` holds it to ±50 MHz/V. The drawn ring gives +378.6 MHz/V at ss and −40 °C, +348.2 MHz/V at tt and −40 °C and −61.1 MHz/V at ff and −40 °C, and it is not measured at ff and 125 °C, where no band reaches 750 MHz. It rises with vdd where its switches limit it and falls where it is starved. A starving current that follows vdd cannot hold both, so the fix is now the regulated supply of DR37.
   * - DR19
     - The transistor loop costs 17 to 24 CPU minutes a simulated µs, so no lock evidence can close in CI.
     - Serious
     - The specification's two runs at every corner: a settling run with a fitted behavioural ring, mux and divider, and ten transistor cycles started in lock. ``make loop`` keeps the whole run.
     - Loop bench at tt, ss and ff; ``make loop`` at tt, recorded.
     - Rows ``lock_typical``, ``lock`` (0.44 µs at tt, 0.48 µs at ss, 0.36 µs at ff) and ``power`` (12.88 mW at tt) met on the drawn ring (0.44 µs and 13.24 mW on the schematic ring, whole run of a0ae80b). ``make loop`` at tt locked at 0.44 µs over a 5 µs run on the ring of d4cc30a, before its doubled reference branches, in 104.6 CPU minutes, with the model 7.16 % off. It has not been repeated on the drawn ring.
   * - DR20
     - Up pulses of 120 ps and dn pulses of 300 ps pass a row that judges only the wider pulse.
     - Serious
     - The narrower and the wider pulse as two figures.
     - Pump bench rows ``pfd_reset_min`` and ``pfd_reset_max``, with unit tests in both orders.
     - Met at five of six runs on the drawn ring (215.7 to 348.5 ps). Not measured at ff and 125 °C, where the pump bench finds no band at 750 MHz.
   * - DR21
     - A non-finite sweep point is dropped, taken as 0 or read as 0 µs.
     - Serious
     - Any non-finite point fails its bench, and one wrdata reader serves every bench.
     - Unit tests with a non-finite point in each position.
     - Done for the vco, ring, pump, cpdc, calsettle, biasstart, mux and divider benches, with unit tests that put a non-finite point in each position.
   * - DR22
     - A step is a fault only when a period is off by T/20, so steps 32 ps off and 27 ps of movement without a step would pass.
     - Serious
     - Rows on the step error and on the period movement without a step, and the model takes the measured mux delays.
     - Mux sweep rows ``mux_step_error`` and ``mux_period_movement`` (at most 4 ps).
     - Both rows met at every corner and both temperature ends (step error 1.57 to 2.20 ps, movement at most 1.71 ps). About 1.1 ps of the former 4.07 ps was the sweep's time grid, mended by a step that is a whole fraction of T/10, and the rest a select device next to the 2:1 NAND's output, now next to ground. The model applies the mux path delays from a short mux run.
   * - DR23
     - With rstb high from time zero the co-simulated logic never resets and the loop runs with no steps.
     - Serious
     - The co-simulation top makes its own reset pulse, and the loop bench replays se, so, odd_req and tick against the reference model.
     - Co-simulation case with rstb high from time zero; the count check of the ten transistor cycles.
     - The case passes, and row ``loop_count`` is met at tt, ss and ff (0 errors).
   * - DR24
     - Trimmed at one temperature end and run at the other, the bandwidth is 1.89 or 0.73 MHz at ff.
     - Serious
     - A gain that changes less with temperature, or a re-trim.
     - Model bench ``bandwidth_other_end_mhz``, held to 0.7 to 1.4 MHz by an own row.
     - Open. On the drawn ring ss, trimmed at 125 °C and run at −40 °C, gives 1.176 MHz, and ff is not measured, because the ring cannot reach 750 MHz at ff and 125 °C. The bench's tt figure, 0.781 MHz, is trimmed at 25 °C and run at 125 °C; at tt a trim made at either temperature end and run at the other leaves the bandwidth outside 0.7 to 1.4 MHz (below it at 125 °C, above it at −40 °C). On the schematic ring ff gave 0.654 MHz (whole run of a0ae80b).
   * - DR25
     - The benches used different trim rules and the real tap voltages, so the supply did not cancel.
     - Serious
     - One rule on counts at the nominal tap spacing (count step × (8 + code) closest to 6144), used by the benches, the model and the logic.
     - Unit test of the rule; the logic bench compares the RTL's code with it.
     - The rule's tests pass. The coldstart bench's cold starts, each on the ring, pump and filter fitted in its own run, give the rule's band and code at tt (band 5, code 10) and ss (band 0, code 20). At ff band 7 counts 910 against 768 at the mid tap, 18.5 % above 750 MHz and outside the band search's 6 % window, so the cold start ends in cal_fail (row ``cold_start_failures``, 1 at ff, pending until the coarse range of DR36).
   * - DR26
     - The sign-off run cost about 350 core-minutes, 205 of them in the mux start and sweep benches.
     - Serious
     - A mux sweep that covers every arrival in one short run, early-stopping start cases, and the divider's margin sweep and the vco bench's repeated sweep out of the sign-off run.
     - The whole ``.ci/run`` within 60 minutes on 8 cores, each bench's time recorded.
     - Met. The mux start, mux sweep and divider benches came from 205 to 10.7 run-minutes, and the vco bench sweeps only the chosen band at the other temperature end. The whole ``.ci/run`` of ae6fff0 took 17.4 minutes of wall time on 8 cores and 103.2 CPU minutes, its runs added up to 97.6 run-minutes, and the README gives each bench's time from it. DR51 sets the present budget.
   * - DR27
     - The mux rows did not use the ring's worst duty, and the ring's duty was not measured at both temperature ends.
     - Minor
     - Phases with the worst duty in the mux sweep, and ring rows at both temperature ends.
     - Mux sweep at a phase duty of 0.55; rows ``ring_duty`` and ``phase_spacing_ends`` at both ends.
     - Met. The mux sweep's pilot sets the phases to a duty of 0.55 and fails if it misses by more than 0.004.
   * - DR28
     - A start case of the mux bench could not happen, since reset overrides its initial condition.
     - Minor
     - Reach the state or drop the case.
     - Bench ``muxstart``.
     - The complementary case is now reached by a backward step onto the odd side.
   * - DR29
     - Matching was not run for the pump.
     - Minor
     - Own rows with 20 mismatch samples on the pump match and the spur.
     - Rows ``pump_match_mismatch`` and a spur sample run.
     - Met. ``pump_match_mismatch`` reads 2.04 % in the worst of 20 samples (``mult`` on every array, so the kit draws an array's mismatch for its whole area, and larger mirror masters), and the ``pumpspur`` bench gives −97.20 dBc in the worst of 20 samples (row ``pump_spur_mismatch``).
   * - DR30
     - The review table marked DR3, DR4 and DR13 as met while their fixes' numbers were missed, a pending reason was stale, a build file was committed, and a plot came from a run no target makes.
     - Minor
     - Mend the records.
     - None.
     - The statuses above say what is missed, the build file is removed, and the plots are written by ``make loop``, ``make noise`` and the vco bench.
   * - DR31
     - A bias filter at 30 kHz still integrates to about 64 ps in the closed loop.
     - Serious
     - Judge the path by its closed-loop integral from 10 kHz, and filter near 2 kHz with the filter's noise counted and the sequencer waiting for it.
     - Model bench jitter by source.
     - The filter is at 2 kHz (4 MΩ, 20 pF), its resistor's noise is counted, and the sequencer waits 640 µs, 7.4 of the filter's time constants (400 µs left the first band count some 17 MHz low, ``doc/failures/ring_bias_filter_wait.md``). Row ``jitter`` met (10.78 ps, see DR16).
   * - DR32
     - The hold budget failed at the supply ends.
     - Serious
     - Bands at most 5 % apart, drift at most 3 %, pushing at most ±50 MHz/V.
     - ``hold_margin_v`` over every combination of temperature and supply ends, at least 30 mV.
     - Own rows tightened to 5 % and 3 % and the 30 mV row added. The band step (at most 4.81 %) and the drift (at most 1.64 %) are met. The hold margin is met at tt and ss (least 0.036 V) and missed at ff (−0.1945 V), and the pushing is missed (see DR17, DR18 and DR37).
   * - DR33
     - Ten cycles cannot tell a loop gain 30 % low or a C1 three times too small.
     - Serious
     - ``model_error_pct`` is the larger of the comparisons with the settling run over its whole length and with the ten transistor cycles, with the fitted crossover and zero printed.
     - Loop bench ``model_error_pct`` at tt, ss and ff.
     - Row ``model_agreement`` met on the drawn ring at tt (5.15 %), ss (4.28 %) and ff (5.01 %) (4.86, 5.11 and 4.73 % on the schematic ring, whole run of a0ae80b). The comparison's own test gives 16.6 to 18.3 % for a pump current 30 % low.
   * - DR34
     - The MASH's mean over the last 2 µs differs from 0.72 by up to one step, so the lock rule could reject a locked loop.
     - Serious
     - The mean frequency is compared with the mean of 25 MHz × (30 − k/10) over the same cycles, with the logic's own k.
     - Loop bench settling run; unit test of the rule with a known k sequence.
     - The rule reads the k log that the co-simulation top writes, and its unit tests pass.
   * - DR35
     - Twenty mismatch samples of every bench that takes them came to about 440 core-minutes.
     - Minor
     - Mismatch samples simulate only what mismatch changes.
     - The whole timed ``.ci/run``.
     - Met. The model's samples simulate only what each sample's own fit needs, and the 20 spur samples take 8.6 run-minutes together. The model bench's 23 runs took 38.9 run-minutes in the whole run of cc071c9.
   * - DR36
     - Each node of the drawn ring carries 61 fF of wire against 23 fF of stage and 10 fF of bank and buffer. With the starving devices 1.736 times as wide, band 7 at ff and 125 °C still runs 789 MHz at 0.5 V, the gain spans 102 to 566 MHz/V, and a cold start at ff ends in ``cal_fail``.
     - Serious
     - A compact folded layout with at most 35 fF on every node, then a two-code starving-width range about 1.3 apart.
     - Wiring rows on the extracted ring; the vco bench's cover, gain and hold rows at every corner; the cold start at every corner.
     - Open, in ``signoff/pending`` as ``ring_redesign``, with ``band_cover``, the gain rows and ``cold_start_failures``. The ring is not redrawn yet. On the present layout the ten nodes carry 60.6 to 61.0 fF of wiring (``make ring``), band 7 at ff and 125 °C misses the cover by 69.27 MHz, the local gain spans 101.8 to 565.5 MHz/V, and the cold start at ff ends in ``cal_fail`` (vco and coldstart benches, extracted).
   * - DR37
     - At ss and 125 °C a band searched at 1.89 V needs 1.157 V at 1.71 V, a hold margin of about −0.09 V. At +379 MHz/V, 100 nV/√Hz of white supply noise costs about 8 ps, and no supply injection cancels the pushing at every corner.
     - Serious
     - A regulated ring supply (``ring_reg``) from a reference that does not follow vdd, with at least 20 dB of DC rejection, and the hold searched at both supply ends.
     - The regulator's bench, the vco bench's pushing at the IP's vdd, and ``hold_margin_v`` over every combination of search and run ends.
     - Partly met. The regulator ``ring_reg`` is built and judged by its own reg bench with today's drawn ring on vring as its load (the whole ``.ci/run`` of commit 49477e9): DC rejection 24.99 dB or more (row ``reg_rejection_db``), phase margin 81.3° or more at the ring's lightest and heaviest current, start within 420.5 µs and 0.379 mW at tt, all met at tt, ss and ff. The ring's pushing through the regulator misses, +63.46 MHz/V at tt, +53.95 at ss and 125 °C and +71.92 at ff (``reg_ring_pushing_mhz_per_v`` in ``signoff/pending``), because today's ring takes its offset from nbias, which the bias core moves by 3 to 6 mV over the supply range. A cascoded core met it (+6.10 and +3.31 MHz/V) and was not kept, since it broke ``vco_drift`` at ff (4.42 %). The ring still runs from vdd in the IP (``ring_on_reg``), so ``vco_pushing``, ``band_hold`` and ``band_hold_margin`` stay open, and the hold search at both supply ends comes with the ring on vring.
   * - DR38
     - Strips fitted to the extraction grade the coupling of the node bundle. They left 1.83 to 2.65 ps of nominal error and 11.51 ps in the worst of 20 samples, and they move about 1 ps per fF, so every layout change would need them fitted again.
     - Serious
     - Identical surroundings for every node by construction (a supply line between abutted trunks, dummy trunks at both ends of each row, no shared bundle), a nominal error within 1.5 ps at every corner and the worst of 20 samples within 10 ps.
     - The ring bench nominal and over 20 samples, the ring configuration's row and the wiring rows.
     - Open, in ``signoff/pending`` as ``ring_redesign``, with ``phase_spacing`` in both configurations. The present layout has no strips and no dummy trunks. Its nominal error is 3.93 ps at tt, 3.58 ps at ss and 4.48 ps at ff, and the worst of 20 samples 12.064 ps at tt (ring bench, extracted).
   * - DR39
     - The drawn ring's round moved ``band_cover``, ``band_hold``, ``phase_spacing``, ``logic_bench``, five own rows and the lock detector's fault, all met on the schematic ring, into ``signoff/pending``, so CI read OPEN where it had to fail.
     - Serious
     - The rows leave the list and are met again in the next round of the oscillator, and a row once met is never put back.
     - The sign-off run.
     - Open. ``band_cover``, ``band_hold``, ``band_hold_margin``, ``phase_spacing`` in both configurations, ``pfd_reset_min``, ``pfd_reset_max``, ``vco_gain_lock``, ``vco_gain_min``, ``vco_gain_max``, ``vco_linearity``, ``vco_pushing``, ``bandwidth_other_end`` and ``cold_start_failures`` stand in ``signoff/pending`` with their figures until the next round of the oscillator. ``logic_bench`` and the lock detector's fault are met again (0 failures of 23 cases, fault caught), and the cold start at ff moved to its own row.
   * - DR40
     - The model bench's 20 mismatch samples took band, trim, pump, filter and band curves from a committed parameter file, and the logic bench closed its loops on committed files for every corner, so a change that was not refitted left these rows judging the old design. ``make model`` ignored a failed fit.
     - Serious
     - Each figure is fitted in its own bench run at its own corner, a committed corner file is only a record, and a failed fit fails.
     - The model bench's samples, the logic bench at tt and a cold start at each corner, each from its own fit; a test of ``make model`` on a broken fit.
     - Done. Every corner and mismatch sample of the model bench fits its own band search, kept band, pump, filter, phases and mux step from plain decks, the logic bench fits the ring, pump and filter in its own run at tt, and the coldstart bench does the same at each corner. The files in ``model/corners/`` are records that ``make model`` writes only after the fit's checks pass, and a test plants a failed fit and expects ``make model`` to fail. The 20 samples at tt give an SSC jitter of 16.62 to 20.57 ps, each on its own fit.
   * - DR41
     - At tt lock sits 1.9 mV above the 0.85 V grid point, and the model took the segment above (259.6 MHz/V) where the local gain is 281.4 MHz/V, so the bandwidth read 0.932 against 1.020 MHz.
     - Serious
     - The gain at a point is the local slope of the measured curve.
     - A unit test on a curve with a known slope between grid points; the model bench.
     - Done. The band's curve is a monotone piecewise cubic through its measured points, and the gain at a point is its slope there, in the event model, the linear loop, the lock point and the noise estimate (``doc/failures/model_gain_segment.md``). A unit test bends a curve so that the segment above the lock point is 8 % flatter and checks the gain within 1 %. The model bench reads 1.040 MHz at tt.
   * - DR42
     - Two profile periods gave 32.3 ps of SSC jitter at ff where twenty gave 39.6 ps. The step counter advanced on the third tick, so the steps of k = 2 and 3 fell on both sides of an fb edge.
     - Serious
     - At least 20 profile periods sampled at every tick edge, and every step of one k between the same two fb edges in the RTL and the model.
     - The model bench's ``ssc_dj_ps`` nominal and over 20 samples; a unit test of the model's step times against the RTL's.
     - Done. step_ctrl takes k on the fb tick and spends it over that tick and the next two, in the RTL and the model, and a test holds the RTL's steps against the model's tick by tick (``doc/failures/step_split_across_fb.md``). The model bench samples 20 profile periods at every tick edge. Row ``ssc_dj`` met (17.88 ps at tt, 14.77 ps at ss, 23.00 ps at ff, worst of 20 samples 20.57 ps at tt), and its 25 ps stretch row ``ssc_dj_stretch`` is met (23.00 ps at ff).
   * - DR43
     - Timing-driven global placement calls ``remove_buffers``, which removed all eight ``dlygate4sd3_1`` cells, so lock became a race.
     - Serious
     - The cells and their nets are dont_touch before floorplan, counted in the routed block, and the chain's delay is printed at the fast corner after the clock tree.
     - The flow bench.
     - Done. The eight delay cells and their nets are dont_touch from floorplan on, released for the clock tree step alone (``doc/failures/flow_delay_chain_tree.md``), and the flow bench counts them in the routed block. The ref chain and its tree give 1725.9 ps at ff, a margin of 696.4 ps with the SSC phase error of the 8 pF filter (flow bench alone on ad1d4e8; 711.8 ps in the whole run of cc071c9 with the earlier phase error, ``doc/flow.md``).
   * - DR44
     - The profile's three chained adders arrive 14 to 18.6 ns after the tick at ss before placement.
     - Serious
     - The profile's update, which runs once every three ticks, is spread over them.
     - The flow bench's setup slack at the slow corner.
     - Done. The profile's update is spread over the three ticks of a divider cycle, and the modulator adds its three words with a carry-save row and one adder (``doc/failures/flow_ripple_adders.md``). Row ``flow_setup`` met with 0.0734 ns of setup slack at the slow corner, and ``flow_hold`` and ``flow_violations`` with 0.1259 ns and 0 (flow bench).
   * - DR45
     - A restart 0 to 200 cycles into the low-tap count read 3271 to 3849 instead of 778 for band 0, and the search kept the wrong band. A 14-bit wait counter truncated 20,000 cycles to 3,616.
     - Serious
     - A restart aborts the count in progress, and the wait counters take their width from their parameters with an elaboration check.
     - A cocotb case restarting inside each count; elaboration with a parameter that does not fit.
     - Done. A restart aborts the count in progress, the wait counter takes its width from its longest wait, and elaboration stops where a parameter does not fit (``doc/failures/logic_restart_count.md``). The logic bench's cases ``restart_in_search_count``, ``restart_in_low_count``, ``restart_in_high_count``, ``restart_in_lock_count`` and ``restart_in_bias_wait`` pass, a planted patch that ignores the abort makes ``restart_in_low_count`` fail, and a test elaborates parameters that do not fit and runs a bias wait of 20,000 cycles in full.
   * - DR46
     - The band search's 6 % limit is 0.094 V at ff's 480 MHz/V but 0.27 V at ss's 167 MHz/V, the whole hold budget.
     - Serious
     - The kept band must put 750 MHz between its low-tap and high-tap counts, and the 6 % test stays as the dead-ring check.
     - Logic cases with 750 MHz just outside the taps on either side.
     - Done in the logic and in the shared rule. The logic bench's cases ``reach_low_outside``, ``reach_low_inside``, ``reach_high_outside`` and ``reach_high_inside`` pass. It does not rescue ff, where band 7 would also fail the tap check at 817.5 MHz on the low tap (``doc/failures/logic_band_search_ff.md``).
   * - DR47
     - The review table called rows met that the run missed and named runs by words such as "this stop", the DRC was called clean although antenna rules are not run, machine paths stood in the Makefile, a bench and a test, worst-picks were tested in one order, and a planted patch did not say that it is a deliberate test bug.
     - Minor
     - Mend the records and add the tests.
     - None.
     - Done. Each status of this table names its run by commit and reports what that run missed, the DRC of the ring is described as run (Magic's DRC without antenna rules and with density rules only on cells whose configuration asks for them, and the kit's KLayout deck as ``make ring`` runs it), ``PDK_ROOT`` comes from the environment with no machine path in the Makefile, benches and tests, the worst-picks of the vco and ring benches are tested with unequal values in both orders, and every planted patch opens by saying that it is a deliberate test bug.
   * - DR48
     - At ss and −40 °C a pmos diode on a 1.5 V ring supply sits at about 0.98 V, which leaves the V-to-I's nmos 0.52 V where it needs 0.58 V at 1.2 V.
     - Serious
     - The V-to-I and its first mirror run from vdd with a cascoded output into the mirrors on the ring supply, and the regulator, the V-to-I's saturation, the cover and the phase swing are checked at ss and −40 °C at 1.71 V.
     - The regulator's bench and the vco bench at ss at both temperature ends.
     - Partly met. The regulator's headroom with today's ring at its largest current is 132.9 mV at ss and 125 °C and 159.6 mV at ss and −40 °C (row ``reg_headroom_mv``, the whole ``.ci/run`` of commit 49477e9). The V-to-I on vdd with its cascoded output into the mirrors on vring, and the vco bench's saturation, cover and phase swing checks at ss and −40 °C at 1.71 V, belong to the ring redrawn for vring (``ring_on_reg``).
   * - DR49
     - Eight binary bands reach only 1 + 3a above band 3. A count of 861 stepped the range to a band 0 at 724.4 MHz, 4 mV of hold margin, and at the low MIM corner ended in ``cal_fail``.
     - Serious
     - Range thresholds of about 680 and 880 counts and a range step of at most 1.32, checked at both MIM corners.
     - Logic and vco cases at each threshold.
     - Open, in ``signoff/pending`` as ``ring_redesign``. The present ring has no coarse range, and its eight bands step by at most 4.81 % (vco bench, extracted).
   * - DR50
     - With aligned steps the quantisation at ff is still about 25 to 27 ps, and with the profile and mismatch terms added linearly it nears 34 ps against 35 ps.
     - Serious
     - The budget is taken from 20-period runs at every corner with the terms added linearly, at most 30 ps with the worst phase set.
     - The model bench's ``ssc_dj_ps`` over 20 periods at every corner and over the mismatch samples.
     - Partly met. Row ``ssc_dj`` is met with 23.00 ps at ff with nominal phases and 20.57 ps in the worst of 20 samples at tt (sample 5), and its stretch row ``ssc_dj_stretch`` is met. The filter's C2 is now 8 pF. With the worst phase set at ff (sample 5) the model gives 25.84 ps, which leaves 9.2 ps to the 35 ps row and meets the 5 ps margin (``benches/model_budget.py``, see ``doc/model.md``). The terms added linearly still come to 35.96 ps at ff (28.56 ps at tt, 24.07 ps at ss), above the fix's linear budget of 30 ps, so that budget stays open in ``signoff/pending`` as ``ssc_dj_budget`` (``doc/failures/ssc_jitter_margin_ff.md``).
   * - DR51
     - A whole run of 60fdd44 added up to about 400 run-minutes, where a 2-core machine must finish CI within 120 minutes.
     - Serious
     - At most 200 run-minutes in all and no run over 15 minutes, each run simulating only what its figures need.
     - The timed ``.ci/run``.
     - Met. The whole ``.ci/run`` of ad552c5 adds up to 151.3 run-minutes with eight runs side by side (specification check 138.2, faults 10.1, ring configuration 3.0), and its longest run, the reg bench's at ss and 125 °C, took 9.7 minutes. It took 27.1 minutes of wall time on 8 cores; its CPU time was not measured. The ``.ci/run`` of 49477e9 took 141.0 CPU minutes for 135.7 run-minutes, which scales to about 157 CPU minutes, about 79 minutes on 2 cores (an estimate). The reg bench's runs (7.4 to 9.7 minutes) and the flow's (607 CPU seconds on 2 threads) lie over the per-bench aims of the plan and are listed in ``signoff/pending`` (``reg_run_time``, ``flow_run_time``).
   * - DR52
     - With the ladder on vdd and the ring on a regulated supply, a trim at 1.71 V run at 1.89 V raises the pump current by 10.5 % and the bandwidth by about 10 %.
     - Minor
     - The ladder hangs from the regulator's reference (``vtop``), and the bandwidth is also judged trimmed at one supply end and run at the other.
     - The model bench's bandwidth at the other supply end.
     - Open, in ``signoff/pending`` as ``ladder_on_vtop``. The ladder on the regulator's vtop was built and run, 24 units of 360 Ω with vref and the taps at 0.55, 0.70, 0.85 and 1.00 V at 1.2 V and the benches' taps held at those values, and the bias, calibration, pump and tap resistance rows held at every corner. With vref no longer following vdd the pump current at ff fell by 4.8 %, and the loop bench's correction count at ff then read 1, the phase error crossing zero in the tenth cycle at 0.120 ns, above the count's floor (``doc/failures/ladder_on_vtop_loop_correction.md``). The ladder stays on vdd until the ring redrawn for vring, whose loop is fitted again, and no bench judges the bandwidth trimmed at one supply end and run at the other yet.
   * - DR53
     - From a supply ramp with no initial condition, the extracted ring latched into a static state, because ``xminj`` takes the V-to-I's current while the bias filter charges.
     - Serious
     - The ring starts by itself at every point of its bias's start-up.
     - A start-up bench from a supply ramp with the filtered bias started at 0, 25, 50, 75 and 100 % of its final value, at every corner and both temperature ends.
     - Open, in ``signoff/pending`` as ``ring_startup``. The start-up bench is not built, and the benches start the ring from an initial condition. The regulator charges its own reference filter from a follower of nbias, so it does not slow the bias's start (``doc/failures/bias_start_regulator_filter.md``); the ring's filter still hangs on nbias.
   * - R1
     - The lock detector samples up and dn after the delayed reference edge only. With fb leading ref by more than that delay, dn has already been reset, so the cycle reads clean. A VCO held 0.9 % fast laps the reference every 112 cycles, so about 100 clean cycles in a row assert lock.
     - Serious
     - Also sample dn, delayed by the same chain, at the undelayed reference edge, and count a high as a failed cycle.
     - Logic case with the VCO held 0.9 % fast, expecting no lock.
     - The lock detector also samples dn at the undelayed reference edge, and the logic bench case ``fast_vco_no_lock`` passes (longest clean run 11 cycles).
   * - R2
     - The chip starts at 1.71 V and the supply later rises to 1.89 V. At fixed vctrl a starved ring can lose about 9.5 % of its frequency, which with the search residual and the drift needs vctrl beyond the 1.2 V window edge.
     - Serious
     - ``vco.hold_margin_v`` also solves the chosen band at 1.71 V and 1.89 V, and the ring's supply sensitivity is kept low.
     - ``vco.hold_margin_v`` at every corner and both temperature ends.
     - ``vco.hold_margin_v`` solves the chosen band at 1.71 V and 1.89 V. It is met at tt and ss (least 0.036 V) and missed at ff (−0.1945 V at −40 °C, −0.1915 V at 125 °C), see DR3 and DR37.
   * - R3
     - ``hold_margin_v`` used whatever search residual each corner happened to leave, so a chip between corners with the residual in the direction of the drift could leave the window.
     - Serious
     - ``vco.hold_margin_v`` shifts the chosen band's curve by half the largest band step in each direction and keeps the smaller margin.
     - ``vco.hold_margin_v`` at every corner and both temperature ends.
     - ``vco.hold_margin_v`` shifts the chosen band's curve by half the largest band step each way and keeps the smaller margin. It is met at tt and ss and missed at ff, see DR3.
