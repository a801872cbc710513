# isospan

isospan is a spread-spectrum clock generator for a SATA 1.5 Gb/s transceiver on SKY130. A 25 MHz integer-N charge-pump PLL runs a five-stage ring at 750 MHz and hands ten phases, a tenth of a period apart, to the serializer and to the oversampling receivers. Down-spread comes from phase selection: the divider is clocked by one of the ten phases, and moving that choice one phase earlier shortens a divider period by T/10 (133 ps). A MASH 1-1 modulator on a triangular profile sets how many such steps each reference period gets, so the output follows 25 MHz × (30 − k/10) from 750 MHz down to 746.4 MHz. The technique follows Lee, Kim, Ahn and Jeong, "A Low-Jitter 5000ppm Spread Spectrum Clock Generator for Multi-channel SATA Transceiver in 0.18µm CMOS" (ISSCC 2005, paper 8.7).

```
  ref 25 MHz                      vctrl
 ──────────►┌─────┐ up,dn ┌────┐   │   ┌──────────────────────┐ p0..p9
     ┌─────►│ pfd ├──────►│ cp ├───┼──►│ ring: 5 stages, band │──────────► serializer, receivers
     │      └─────┘       └─┬──┘   │   │ bank, phase buffers  │───┐
     │                 vref,vcal  lpf  └──────────▲───────────┘   │
     │ fb   ┌───────┐       │                     │ b2..b0        │
     └──────┤ div30 │◄── clk_div ──┌─────┐◄──────────────────────┘
            └───┬───┘              │ mux │◄── se, so, odd_req
           tick,strobe             └─────┘          ▲
                └────────► logic: mash2, step_ctrl ─┘
   bias: beta multiplier, vdd ladder with vref and the calibration taps onto vcal
```


Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, with junction areas and estimated wire loads, except the ring, which is drawn. `layout/ring.tcl` draws the ring and its phase buffers in Magic from the kit's device generators, and every bench that lists the ring simulates its extracted netlist. The logic is synthesisable SystemVerilog in `rtl/`: a sequencer that waits for the bias, searches the band and trims the pump by counting `tick` against the reference, a lock detector, a register block, the spread profile, the MASH modulator and the step controller. The edge-by-edge loop model in `model/` takes its parameters from block simulations at each corner, and it closes the loops of the logic's cocotb bench. The block pages are in `doc/` (ring, ring layout, ring regulator, pump, phase selection, step logic, logic, model, noise, loop bench), the review of the plan and the test covering each finding are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

![Ring layout](doc/plots/layout_ring.png)

The drawn ring above is 235.2 × 140.0 µm, 32,928 µm² by the sign-off report of `make ring` on commit cc071c9 (`make ring-plot` redraws it). It matches its schematic in LVS. Magic's DRC in sign-off reports no violation, and it runs without antenna rules and with density rules only on cells whose configuration asks for them, which the ring's does not. The kit's KLayout deck, as `make ring` runs it, reports no violation. See `doc/layout.md`.

## Results

The figures below come from the whole `signoff run signoff/isospan.toml` in the `.ci/run` of commit ad552c5, with the ring extracted from its layout (capacitance only) and every other block on its schematic. The corners are tt, ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), each also at −40 and 125 °C where the row asks, and "worst" is the worst value over those runs. The run ended SIGNOFF OPEN, with 50 of 64 rows met and the four planted faults caught. Every figure of a row that the run of cc071c9 also judged equals that run's, except the jitter estimate, which now counts the ring's regulated supply. The column of the schematic ring is the last whole run before the ring was drawn, the `.ci/run` of commit a0ae80b, with the ring's estimated wire loads, and it is given only where the comparison shows what the layout changed.

Extracted, each ring node carries about 61 fF of wiring where the schematic estimated 12 fF. The ring was resized for it (`doc/failures/ring_extracted_speed.md`), and one band now covers 720 to 780 MHz inside the control window at every corner and temperature end, each at its corner's supply, except ff at 125 °C, where band 7 stays above 789 MHz at 0.5 V. At ff, −40 °C and 1.71 V, the low supply end, no band covers it inside the window either. These shortfalls, the gain, linearity and pushing rows, the phase spacing in one mismatch sample and the cold start at ff stand in `signoff/pending` until the next round of the oscillator, a ring redrawn compactly with a coarse range and run from its regulated supply (design review DR36 to DR53).

| Row | Limit | Worst, extracted ring | Schematic ring (a0ae80b) | Status |
|---|---|---|---|---|
| One band covers 720 to 780 MHz in the window (margin) | ≥ 0 MHz | −69.27 MHz at ff, 125 °C (+8.88 MHz or more in the other five runs, each at its corner's supply); at ff, −40 °C and 1.71 V no band covers it | 27.4 MHz | open |
| Adjacent bands overlap (least overlap) | ≥ 0 MHz | 86.98 MHz at ss, 125 °C | | met |
| Band holds 746.4 to 750 MHz at the other temperature end and both supply ends (margin) | ≥ 0 V | −0.1945 V at ff, −40 °C (0.036 V or more at tt and ss) | 0.152 V | open |
| Adjacent-phase spacing error, 20 mismatch samples at tt | ≤ 12 ps | 12.064 ps in sample 2 (the others 5.60 to 11.54 ps) | 6.92 ps | open |
| Adjacent-phase spacing error, nominal | ≤ 12 ps | 4.48 ps at ff (3.93 ps at tt) | 1.84 ps | met |
| Reference spur, SSC off | ≤ −35 dBc (stretch −40) | −88.33 dBc at ff | | met |
| Bandwidth after trim | 0.7 to 1.4 MHz | 0.916 MHz at ss (1.040 at tt, 1.129 at ff) | | met |
| Peaking after trim | ≤ 1.5 dB | 0.74 dB at ff | | met |
| Spread depth | 4600 to 5000 ppm | 4904 to 4920 ppm | | met |
| Spread period | 32.67 to 33.33 µs | 33.000 to 33.001 µs | | met |
| SSC deterministic jitter, nominal phases | ≤ 35 ps (stretch 25) | 23.00 ps at ff (17.88 at tt, 14.77 at ss) | | met, stretch met |
| SSC deterministic jitter, worst of 20 mismatch samples at tt | ≤ 35 ps | 20.57 ps in sample 5 | | met |
| Integrated jitter 10 kHz to 12.5 MHz, SSC off, at tt | ≤ 15 ps | 10.94 ps (model bench's noise estimate, the ring's regulated supply counted) | 13.1 ps | met |
| Lock from preset codes with a 5 ns phase error, at tt | ≤ 10 µs | 0.44 µs | 0.44 µs | met |
| Lock at every corner | ≤ 10 µs | 0.48 µs at ss | | met |
| Power of the locked loop, 30 fF on each phase, at tt | ≤ 30 mW | 12.88 mW | 13.24 mW | met |
| Model against transistors on the phase step | ≤ 20 % | 5.15 % at tt | | met |
| Logic bench failures | 0 | 0 of 23 cases | | met |
| Unknown outputs after reset in Icarus | 0 | 0 | | met |
| Routed logic, worst setup slack | ≥ 0 ns | 0.0734 ns at the slow corner | | met |
| Routed logic, worst hold slack | ≥ 0 ns | 0.1259 ns at the fast corner | | met |
| Routed logic, routing, antenna and DRC violations | 0 | 0 | | met |
| Cold start through search, trim and lock, cases failed | 0 | 1 at ff (cal_fail) | | open |
| Gain of the chosen band at lock | 200 to 450 MHz/V | 479.9 at ff, −40 °C and 167.2 at ss, 125 °C, not measured at ff, 125 °C | | open |
| Least and largest local gain over the window | 200 to 450 MHz/V | 101.8 at ss, 125 °C and 565.5 at ff, −40 °C | 136.4 and 547.4 | open |
| Local gain against the chord | 0.9 to 1.1 | 0.842 at ss, −40 °C (up to 1.152) | | open |
| Supply pushing of the chosen band | ±50 MHz/V | +378.6 at ss, −40 °C, not measured at ff, 125 °C | | open |
| Hold margin at both supply ends | ≥ 0.03 V | −0.1945 V at ff, −40 °C | 0.152 V | open |
| Frequency drift over temperature | ≤ 3 % | 1.64 % at tt | | met |
| Step between adjacent bands | ≤ 5 % | 4.81 % at ss, −40 °C | 7.22 % | met |
| Ring power, 30 fF on each phase, at tt | ≤ 12 mW | 11.57 mW | | met |
| PFD reset pulses, narrower and wider | 150 to 500 ps | 215.7 to 348.5 ps, not measured at ff, 125 °C | | open |
| Bandwidth trimmed at one temperature end, run at the other | 0.7 to 1.4 MHz | 1.176 MHz at ss (trimmed at 125 °C, run at −40 °C), not measured at ff; 0.781 MHz at tt is trimmed at 25 °C and run at 125 °C, and at tt a trim made at either temperature end and run at the other leaves the bandwidth outside 0.7 to 1.4 MHz (below it at 125 °C, above it at −40 °C) | 0.654 MHz at ff | open |
| Ring regulator, DC rejection from vdd to vring over 1.71 to 1.89 V | ≥ 20 dB | 24.99 dB at ss | | met |
| Ring regulator, headroom at 1.71 V with the ring's largest current, ss | ≥ 50 mV | 132.9 mV at 125 °C (159.6 at −40 °C) | | met |
| Ring regulator, phase margin at the ring's lightest and heaviest current | ≥ 45° | 81.3° at ff | | met |
| Ring regulator, start-up to 1 % after a 1 µs or 100 µs supply ramp | ≤ 640 µs | 406.3 µs at ss, 125 °C (420.5 µs in the ss, −40 °C run that the headroom row adds) | | met |
| Today's ring's pushing through the regulator | ±50 MHz/V | +71.92 at ff, +63.46 at tt, +53.95 at ss, 125 °C | | open |
| Ring regulator's own power, at tt | ≤ 0.5 mW | 0.379 mW | | met |

The last sixteen rows are the project's own, the last six from the reg bench, which runs today's drawn ring on the regulator's vring as its load (see the ring regulator page). The rows of the bias, pump DC match, pump spur with mismatch, filter calibration, mux start, mux sweep and divider are met at every corner and both temperature ends, for example a pump match within 2.20 % (2.04 % in the worst of 20 samples), a spur of −97.20 dBc in the worst of 20 samples, a calibration error of at most 0.332 mV, a least mux pulse of 0.365 T and a mux step error of 1.57 to 2.20 ps. The PFD reset rows are not measured at ff and 125 °C because the pump bench finds no band at 750 MHz there. The planted faults on the lock detector, the pump's trim bit and the filter are caught by the logic bench, the pump match and the peaking row.

The ring configuration (`signoff/ring.toml`) judges the drawn ring alone. In its `signoff run` in the `.ci/run` of commit ad552c5, where its 20 samples and the node wiring took 3.0 run-minutes, LVS and DRC pass, the ten nodes carry equal wire within 0.349 fF against the own limit of 1 fF, and the planted layout fault, a swapped phase tap, is caught by LVS. Its locked row, the phase spacing over 20 mismatch samples, misses in sample 2 (12.064 ps), since the nodes carry equal wire but unequal coupling (`doc/failures/ring_phase_spacing_extracted.md`).

The loop bench's runs (every block on transistors, the ring extracted) gave:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band, trim code | 5, 10 | 0, 20 | 7, 3 | presets measured in the deck |
| vctrl at lock (V) | 0.846 | 0.923 | 0.590 | preset run |
| `lock_us` | 0.44 | 0.48 | 0.36 | settling run, schematic bias, PFD, pump and filter with a fitted ring, mux and divider |
| `count_errors`, `correction_sign_errors` | 0, 0 | 0, 0 | 0, 0 | ten transistor cycles |
| `power_mw` | 12.88 | 11.28 | 13.21 | ten transistor cycles |
| `model_error_pct` | 5.15 | 4.28 | 5.01 | model against both runs |
| CPU minutes | 5.1 | 4.5 | 5.7 | the whole bench, as it prints them |

`make loop CORNER=tt` has not been run on the drawn ring. Its last run, on the schematic ring of commit d4cc30a, locked by the rule 0.44 µs after the first reference edge in 104.6 CPU minutes (plot below).

The logic bench runs 23 cocotb cases of the whole RTL in Icarus with the model closing the loops, on the ring, pump and filter fitted in its own run at tt, and the three Icarus reset tests. All pass. The coldstart bench runs a cold start through the band search, the trim and lock at each corner on a fit of the same run.

| Cold start | tt | ss | ff |
|---|---|---|---|
| band search counts, band 0 to 7 (768 is 750 MHz) | 915 to 721 | 746 to 566 | 1109 to 910 |
| kept band, trim code | 5, 10 | 0, 20 | cal_fail |
| lock after the loop closed | 2.98 µs at 0.852 V | 5.86 µs at 0.933 V (5.82 µs in the run of cc071c9) | |

At ff band 7 counts 910, 18.5 % above 750 MHz at the mid tap and outside the search's 6 % window, so the sequencer stops in cal_fail (`doc/failures/logic_band_search_ff.md`). The loop bench locks on that band from its preset at 0.59 V, so the calibration, not the band's lock, fails there.

The flow bench takes the logic through the stock OpenROAD flow on sky130hd and times the routed block at the cells' slow and fast corners with its extracted parasitics (`doc/flow.md`).

| Flow figure | Slow corner | Fast corner |
|---|---|---|
| worst setup slack | 0.0734 ns | 1.4945 ns |
| worst hold slack | 0.2821 ns | 0.1259 ns |
| routing DRC, antennas, KLayout DRC | 0, 0, 0 | |
| lock detector's delay cells in the routed block | 8 | |
| ref chain and tree at ff, and the margin over the longest pulse, the SSC phase error, the pump input and the setup | | 1725.9 ps, margin 696.4 ps with the SSC phase error of the 8 pF filter (flow bench alone on ad1d4e8; 711.8 ps in the whole run with the earlier phase error, see `doc/flow.md`) |

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves above are the vco bench's plot at tt for the extracted ring (`make tuning CORNER=tt` at commit f4beab3, on the present layout), with 125 °C solid and the chosen band at −40 °C dashed. The grey band is 720 to 780 MHz.

![Transistor loop at tt over 5 µs](doc/plots/lock_tt.png)

The lock transient above is the `make loop CORNER=tt` run on the schematic ring of commit d4cc30a, every block on transistors.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The phase noise above is the noise bench's estimate at tt for the extracted ring (`make noise CORNER=tt` at commit 30151ea, on the present layout, 10.90 ps), from simulated sensitivities and device noise. The bias and V-to-I path sets 10.18 ps, the ring stages give 3.12 ps, and the ring's regulated supply gives 1.88 ps through the ring's slope of 154.8 MHz/V against its supply (see the noise page). The model bench's own estimate at tt, which the jitter row reads, is 10.94 ps in the `.ci/run` of 49477e9.

## Getting started

You need the machine's tools on the PATH: `signoff`, ngspice 45 with XSPICE and d_cosim, Magic and Netgen (for the ring's layout), Icarus Verilog 13, Verilator and Yosys (for the logic's lint test), Python 3.11 with the packages of `requirements.txt`, and the SKY130 kit under `$PDK_ROOT`. Set up the Python packages once:

```
python3 -m pip install -r requirements.txt
```

The make targets are:

| Target | What it does |
|---|---|
| `make check` | unit tests, `signoff run` on every configuration in `signoff/`, and the list of open items; this is the test command that CI runs |
| `make ring` | draws the ring in Magic into `build/ring/ring.gds`, extracts it (capacitance only), joins its fingers for simulation and runs its DRC, LVS and extraction checks; `make check` runs it first |
| `make ring-plot` | `doc/plots/layout_ring.png` from the GDS, with the area of the last sign-off run of the ring |
| `make loop CORNER=tt` | the whole transistor loop from preset codes with a 5 ns phase error, about 5 µs and two CPU hours, with its lock time, the model comparison and `doc/plots/lock_CORNER.png` |
| `make model CORNER=ss` | fits the model at the corner, writes `model/corners/CORNER.json` and compares the model with the loop bench's transistor cycles where they exist |
| `make logic` | the logic bench under `signoff sim` at tt, the cocotb cases of the whole logic with the model closing the loops on a fit of the same run, and the Icarus reset tests |
| `make coldstart CORNER=ff` | the coldstart bench at one corner, a cold start through the band search, the trim and lock on a fit of the same run |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, timed at the cells' slow and fast corners, then `make flow-plot` (see `doc/flow.md`) |
| `make flow-plot` | `doc/plots/logic_routed.png` from the routed logic's GDS |
| `make noise CORNER=tt` | the jitter estimate by source and `doc/plots/phase_noise_CORNER.png` |
| `make tuning CORNER=tt` | the vco bench and `doc/plots/tuning_CORNER.png` |
| `make sweep` | the long runs outside CI, with their records in `doc/sweeps/` (so far the divider's margin sweep) |

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It runs the benches of `signoff/isospan.toml` at the typical, slow and fast corners, at both temperature ends where a row asks and with fixed-seed mismatch where a row has samples, and compares every figure with the specification's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of figures not yet met and parts not yet built, which `make check` prints.

The last whole `.ci/run` ran on a clean clone of commit ad552c5 with an empty HOME on this 8-core machine, with nothing else running. It exited 0 in 27.1 minutes of wall time, with both configurations SIGNOFF OPEN, and everything that failed in it stands in `signoff/pending`. Its CPU time was not measured. Its 661 unit tests passed, and `make ring` passed its DRC, LVS and extraction. In `signoff/isospan.toml` the specification check met 50 of 64 rows in 1292 s and the four planted faults were caught in 151 s. In `signoff/ring.toml` the specification check met 2 of 3 rows in 35 s and the planted fault was caught in 11 s. Its sources differ from those of the `.ci/run` of 49477e9 only in documents, the pending list's texts and the noise plot, and the figures of the tables above, read from its logs, equal that run's; its specification check took 11 % longer (1292 s against 1160 s).

The specification check's runs add up to 138.2 run-minutes (the bench sums below, each rounded), the faults' reruns to 10.1 and the ring configuration's 20 samples and wiring to 3.0, so 151.3 run-minutes in all. The longest run, the reg bench's at ss and 125 °C, took 9.7 minutes. That is within the sign-off's budget of 200 run-minutes with no run over 15 minutes. In the `.ci/run` of 49477e9, which measured both, 135.7 run-minutes came with 141.0 CPU minutes; at that ratio this run's 151.3 run-minutes are about 157 CPU minutes, about 79 minutes on a 2-core machine (an estimate, not a run there). signoff runs the reg bench at ss twice, once for the corner and once for the headroom row's 125 °C end, which are the same conditions. The times below are wall times of single runs with eight running side by side, summed for each bench from its runs' command files.

| Bench | Blocks | Figures | Runs | Run-minutes | Longest run (min) |
|---|---|---|---|---|---|
| vco | bias, ring | cover_margin_mhz, overlap_mhz, hold_margin_v, kvco_mhz_per_v, kvco_min_mhz_per_v, kvco_max_mhz_per_v, slope_to_chord, drift_pct, band_step_pct, pushing_mhz_per_v | 6 | 6.2 | 1.2 |
| ring | bias, ring | spacing_error_ps, duty, ring_power_mw | 29 | 4.3 | 0.4 |
| pump | bias, pfd, cp, lpf, ring | ref_spur_dbc, reset_min_ps, reset_max_ps, icp_ua | 9 | 6.7 | 1.1 |
| pumpspur | bias, pfd, cp, lpf | ref_spur_dbc over mismatch samples | 20 | 5.3 | 0.3 |
| calsettle | bias, cp, lpf | cal_error_mv, settle_tau_us, bias_power_mw | 7 | 0.6 | 0.1 |
| cpdc | bias, cp | match_pct and the pump currents | 26 | 3.8 | 0.2 |
| biasstart | bias | start_us, zero_exit_us, vcal_rth_kohm | 6 | 0.6 | 0.1 |
| muxstart | mux, div30 | dead_starts, start_count_errors | 6 | 2.7 | 0.6 |
| muxsweep | mux, div30 | pulse_min_t, edges_per_fb_min, edges_per_fb_max, step_faults, retime_slack_ps, step_error_ps, period_movement_ps | 6 | 7.6 | 1.3 |
| divfast | div30 | div_errors | 6 | 1.1 | 0.2 |
| reg | bias, ring_reg, ring | rejection_db, headroom_mv, phase_margin_deg, start_us, ring_pushing_mhz_per_v, power_mw | 5 | 44.9 | 9.7 |
| model | every block | bandwidth_mhz, peaking_db, spread_ppm, spread_period_us, ssc_dj_ps, jitter_ps and its parts, bandwidth_other_end_mhz | 23 | 27.6 | 2.9 |
| loop | every block, step logic | lock_us, count_errors, correction_sign_errors, power_mw, model_error_pct | 3 | 14.6 | 5.5 |
| logic | RTL, model fitted on bias, pfd, cp, lpf and ring | failures, reset_unknowns | 1 | 2.8 | 2.8 |
| coldstart | RTL, model fitted on bias, pfd, cp, lpf and ring | cold_start_failures | 3 | 1.5 | 0.5 |
| flow | RTL through OpenROAD | setup_slack_ns, hold_slack_ns, violations | 1 | 7.5 | 7.5 |
| behav | behavioural loop, lpf | lock_us, final_freq_mhz | 3 | 0.3 | 0.1 |
| total | | | 160 | 138.2 | 9.7 |

The flow's run took 607 CPU seconds and 451 s of wall time on 2 threads in that run, with its detailed router computing its own pin access. That is more than the 8 CPU minutes aimed at for a run that shares a 2-core machine, where it would take about 10 minutes against the 15-minute limit (`doc/failures/flow_run_time.md`, listed in `signoff/pending`). The benches `noise`, `loop_full` and `divfast_margin` are read by no row and run only from `make noise`, `make loop` and `make sweep`. The ring configuration's benches (the ring bench over 20 mismatch samples and the node wiring) run in `signoff run signoff/ring.toml`. The reg bench's runs took 7.4 to 9.7 minutes, over the 5 minutes the plan allows a block bench (`doc/failures/reg_run_time.md`, listed in `signoff/pending`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file, and `isospan.spice`, which joins them for the loop decks |
| `layout/` | the ring's Magic script, the finger join of its extracted netlist and the layout plot |
| `benches/` | ngspice decks and bench scripts, and `measure.py`, the measurement code they share |
| `rtl/` | the logic, one module a file |
| `model/` | the edge-by-edge model, the shared trim rule, the linear loop and the noise combination, and `corners/`, the fitted parameters that `make model` writes |
| `tests/` | pytest and cocotb tests of the measurement code, the benches, the model and the logic; `tests/cases/` holds the inputs they use and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (`isospan.toml` for the whole design, `ring.toml` for the drawn ring alone), the locked limits and the pending list |
| `doc/` | block pages, the review table, failure notes, sweep records and plots |

The datasheet, most of the long runs of `make sweep` and the ring's start-up bench are not built yet, the ring must be redrawn with a coarse range to run from its regulated supply, and the bias ladder moves onto the regulator's vtop with it. Each stands in `signoff/pending`.
