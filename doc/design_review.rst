Design review
=============

The plan was reviewed before any circuit existed, from the requirements and the plan alone. Concrete cases were worked through it at the worst corner, and only faults that could be shown with a failing case were reported. Every finding below was fixed in the plan before design started, and no limit was eased. The table gives, for each finding, the test or run that covers it and whether that test exists in the project now.

A second reading of the plan later added three cases (R1 to R3 below). Nothing was simulated for that reading; each case was then checked against the design as it stands.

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
     - ``pump.icp_ua`` is measured at every corner. The model bench and the logic case wait for the model and the logic bench.
   * - DR2
     - The bias gave three taps but the pump had one vcal input, so the gain trim forced the mid tap twice and measured zero gain. The ladder's source impedance made the settling time constant about 13 µs.
     - Serious
     - A 3:1 selector in the bias cell under sel_lo and sel_hi, a ladder Thévenin resistance of at most 5 kΩ, and a 32 µs wait before each count.
     - Bench ``calsettle`` (bias, cp and lpf stepping mid, low and high, vctrl within 1 mV of each tap when the count starts); logic-bench check of the select sequence.
     - Row ``cal_settle`` met at every corner and both temperature ends (worst 0.33 mV at ss, 125 °C). The logic-bench check waits for the sequencer.
   * - DR3
     - With bands 10 % apart, a gain down to 150 MHz/V and 6 % drift, a band chosen at 125 °C needed vctrl below the 0.5 V window edge at −40 °C.
     - Serious
     - Bands at most 7 % apart, local gain 200 to 450 MHz/V over the window, drift at most 4 %, and the row ``band_hold`` on ``vco.hold_margin_v``.
     - ``vco.hold_margin_v`` at every corner and both temperature ends; a model run in ``make sweep`` that calibrates at 125 °C and ramps to −40 °C with SSC on.
     - Row ``band_hold`` met at every corner and both temperature ends, with 1.7 mV of margin at ss and 125 °C. The sweep waits for the model.
   * - DR4
     - Each spacing holds a stage delay and two buffer delays, and the row takes the largest of 200 values. The planned sigmas failed 12 ps with 16 to 21 % probability.
     - Serious
     - Pair sigma at most 2.6 ps (stage 2.0 ps, buffer 1.3 ps) and a nominal error of at most 1.5 ps.
     - Ring bench with 20 mismatch samples; a 200-sample run in ``make sweep``.
     - Row ``phase_spacing`` met over 20 samples at tt (worst 7.4 ps). The 200-sample sweep waits for ``make sweep``.
   * - DR5
     - The longest kit delay cell is 0.35 to 0.43 ns at ff while up or dn stays high for the SSC phase error plus the reset pulse, so 8 to 24 % of cycles read as failed and loss of lock was raised on a locked loop.
     - Serious
     - Four dlygate4sd3_1 in series (about 1.4 ns at ff), with the rule that the delay at ff exceeds the longest reset pulse, the SSC error and the setup time.
     - Logic-bench case with SSC at full depth for three profile periods, pulse widths from the model at ff.
     - Waits for the lock detector and the logic bench.
   * - DR6
     - A 5:1 select that powers up with no phase chosen, or with the idle mux holding the complement of the active phase, stops clk_div or the retiming clock for good, so reset is never clocked in.
     - Serious
     - Select codes decoded so that every code picks one phase, an asynchronous reset of the select, parity and retiming flops released through a synchroniser on tick, and a reset state of p0 and p1 with even selected.
     - Bench ``muxstart`` (invalid code and complementary pair); the step_ctrl reset test with tick held still; the Icarus reset test and cocotb cases of the full logic.
     - Rows ``mux_start`` and ``mux_start_count`` met at every corner and both temperature ends, and the step_ctrl reset test passes. The full logic tests wait for the logic bench.
   * - DR7
     - odd_req, launched on tick, arrives 0.69 to 1.75 ns after a clk_div edge, so at some corner every step lands in the retiming flop's aperture and gives a runt or a lost edge.
     - Serious
     - Capture odd_req on clk_div at ``strobe``, four VCO cycles after tick, then retime on NOR(even, odd), with own TSPC flops fast enough for (0.9 − Dmax)T − 100 ps at ss.
     - Bench ``muxsweep``: odd_req arrival from 0 to 1.4 ns in 25 ps steps, every clk_div high and low time at least 0.35 T, exactly 30 edges per fb.
     - Rows ``mux_pulse``, ``mux_edges_min``, ``mux_edges_max`` and ``mux_step_faults`` met at every corner and both temperature ends (least pulse 0.351 T at tt, −40 °C).
   * - DR8
     - The loop bench repeated every block bench before a 25-minute transistor loop and overran the 30-minute run limit.
     - Serious
     - The loop bench runs only the block simulations it needs, the transistor run is about 6 µs, the bench sets ``minutes = 60``, and the two-run substitute of the specification is the fallback.
     - A whole timed ``signoff run``, with each bench's CPU time recorded in the README.
     - Recorded in the README from the last whole run. The transistor loop costs about 20 CPU minutes a simulated µs, so the sign-off bench runs ten reference cycles and the 6 µs lock run is ``make loop``.
   * - DR9
     - After SSC is turned off the first MASH accumulator keeps its residue, so ±1 step pairs go on.
     - Minor
     - Both accumulators are cleared on disable.
     - mash2 unit test (no step in 10,000 cycles after disable); cocotb case of the full logic.
     - Unit test exists. The cocotb case waits for the logic bench.
   * - DR10
     - A depth of 2.0 or more gives k = 4, with only three ticks to place steps.
     - Minor
     - Depth is clamped below 2.0, and depth and period changes are taken at k = 0.
     - cocotb writes of all ones to depth and a period change mid-profile.
     - Waits for the register block and the profile.
   * - DR11
     - A square-law starving device gives a local gain of 0.63 to 1.38 times the chord that the trim measures.
     - Minor
     - Linear V-to-I starving, local gain within ±10 % of the chord.
     - ``vco.slope_to_chord`` at 0.70, 0.85 and 1.00 V.
     - Row ``vco_linearity`` met (0.914 to 1.082).
   * - DR12
     - cal_fail accepted gains of 100 to 125 and 500 to 600 MHz/V that the trim cannot reach.
     - Minor
     - cal_fail outside 130 to 600 MHz/V.
     - Logic cases at 110 and 640 MHz/V expecting cal_fail.
     - Waits for the sequencer and the logic bench.
   * - DR13
     - A PFD of kit flip-flops gives a reset pulse of about 0.55 ns at ss.
     - Minor
     - A budget of 150 to 500 ps at every corner, with own latches.
     - ``pump.reset_ps`` at every corner.
     - Row ``pfd_reset`` met (220 to 349 ps).
   * - DR14
     - The mux window left out duty cycle and the NOR delay.
     - Minor
     - Budget against (0.9 − Dmax)T − 100 ps with Dmax from ``ring.duty``.
     - Bench ``muxsweep`` at ss.
     - Row ``mux_retime`` met (least 132 ps at ss, 125 °C). The bench assumes a duty of 0.55, above the largest ``ring.duty`` of 0.510.
   * - DR15
     - The band search visits band 0, about 1.3 GHz at ff and −40 °C, and a divider that drops edges reads low and can win the closest-count search.
     - Minor
     - div30 and the mux work at the fastest band at 1.2 V at every corner.
     - Bench ``divfast`` at each corner.
     - Row ``div_fast`` met at every corner and both temperature ends, with clk_div at 1.45 GHz (tt), 1.3 GHz (ss) and 1.6 GHz (ff), above the fastest band at 1.2 V that the vco bench gives (1.07, 0.90 and 1.22 GHz).
   * - R1
     - The lock detector samples up and dn after the delayed reference edge only. With fb leading ref by more than that delay, dn has already been reset, so the cycle reads clean. A VCO held 0.9 % fast laps the reference every 112 cycles, so about 100 clean cycles in a row assert lock.
     - Serious
     - Also sample dn, delayed by the same chain, at the undelayed reference edge, and count a high as a failed cycle.
     - Logic case with the VCO held 0.9 % fast, expecting no lock.
     - Waits for the lock detector.
   * - R2
     - The chip starts at 1.71 V and the supply later rises to 1.89 V. At fixed vctrl a starved ring can lose about 9.5 % of its frequency, which with the search residual and the drift needs vctrl beyond the 1.2 V window edge.
     - Serious
     - ``vco.hold_margin_v`` also solves the chosen band at 1.71 V and 1.89 V, and the ring's supply sensitivity is kept low.
     - ``vco.hold_margin_v`` at every corner and both temperature ends.
     - In ``vco.hold_margin_v``, met at every corner (see DR3).
   * - R3
     - ``hold_margin_v`` used whatever search residual each corner happened to leave, so a chip between corners with the residual in the direction of the drift could leave the window.
     - Serious
     - ``vco.hold_margin_v`` shifts the chosen band's curve by half the largest band step in each direction and keeps the smaller margin.
     - ``vco.hold_margin_v`` at every corner and both temperature ends.
     - In ``vco.hold_margin_v``, met at every corner (see DR3).
