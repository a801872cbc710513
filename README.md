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


Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, with junction areas and estimated wire loads. The logic is synthesisable SystemVerilog in `rtl/`: a sequencer that waits for the bias, searches the band and trims the pump by counting `tick` against the reference, a lock detector, a register block, the spread profile, the MASH modulator and the step controller. The edge-by-edge loop model in `model/` takes its parameters from block simulations at each corner, and it closes the loops of the logic's cocotb bench. The block pages are in `doc/` (ring, phase selection, step logic, logic, model, noise, loop bench), the review of the plan and the test covering each finding are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

## Results

The figures below come from the last whole `signoff run` of `signoff/isospan.toml`, made by `.ci/run` on a clean clone of an earlier commit, on the schematic netlists (no layout is drawn yet). That run ended SIGNOFF FAIL on three bench errors, each since mended or listed: the behavioural loop's post script, the settling run at ff and two model mismatch samples (see `doc/failures/`). The present commit has not had a whole run. The corners are tt, ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), each also at −40 and 125 °C where the row asks. "Worst" is the worst value over those runs, and "run" says which bench made it and whether it comes from the model or the schematic. Rows marked open stand in `signoff/pending` with their reason.

| Row of the specification | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| One band covers 720 to 780 MHz in the window (margin) | ≥ 0 MHz | 22.9 MHz | ss, 125 °C | vco bench, schematic | met |
| Adjacent bands overlap (least overlap) | ≥ 0 MHz | 91.5 MHz | ss, 125 °C | vco bench, schematic | met |
| Band holds 746.4 to 750 MHz at the other temperature end and both supply ends (margin) | ≥ 0 V | 1.7 mV | ss, 125 °C | vco bench, schematic | met, under the 30 mV the design aims at |
| Adjacent-phase spacing error, 20 mismatch samples | ≤ 12 ps | 7.24 ps | tt, sample 6 | ring bench, schematic | met |
| Adjacent-phase spacing error, nominal | ≤ 12 ps | 1.95 ps | ss | ring bench, schematic | met |
| Reference spur, SSC off | ≤ −35 dBc (stretch −40) | −95.3 dBc | ss | pump bench, schematic | met |
| Bandwidth after trim | 0.7 to 1.4 MHz | 0.997 to 1.105 MHz | ff, ss | model bench, model | met |
| Peaking after trim | ≤ 1.5 dB | 0.74 dB | ff | model bench, model | met |
| Spread depth | 4600 to 5000 ppm | 4901 to 4910 ppm | ff, ss | model bench, model | met |
| Spread period | 32.67 to 33.33 µs | 32.990 to 33.007 µs | ff, ss | model bench, model | met |
| SSC deterministic jitter, nominal phases | ≤ 35 ps (stretch 25) | 29.9 ps | ff | model bench, model | met, stretch missed |
| SSC deterministic jitter, worst of 20 mismatch samples | ≤ 35 ps | 2 of 20 samples stop | tt | model bench, model | open |
| Integrated jitter 10 kHz to 12.5 MHz, SSC off | ≤ 15 ps | 63.6 ps | tt | model bench, model estimate | open |
| Lock from preset codes with a 5 ns phase error, at tt | ≤ 10 µs | 0.40 µs | tt | loop bench, settling run | met |
| Lock at every corner | ≤ 10 µs | 0.44 µs at ss, ff stopped | ss | loop bench, settling run | open at ff |
| Power of the locked loop, 30 fF on each phase | ≤ 30 mW | 5.39 mW | tt | loop bench, transistor run | met |
| Model against transistors on the phase step | ≤ 20 % | 5.27 % | ss | loop bench, model against both runs | met at tt and ss, open at ff |
| Logic bench failures | 0 | 0 | | logic bench, RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | logic bench, RTL in Icarus | met |
| Flow slack and violations | see the specification | not run | | flow | open, not built yet |

In that run the settling run at ff stopped on a stalled time step (ngspice's "Timestep too small" at 4.87 µs), so the rows that read the loop bench at ff gave no value there. The bench now runs the settling deck once more on another time grid (170 ps largest step in place of 200 ps) when that happens. A later `signoff sim` of the loop bench at ff stalled the same way on its first attempt and locked at 1.08 µs on the second, and it was then stopped by the bench's former 40-minute limit during the model fit, so `model_error_pct` at ff was not reached; the limit is now 60 minutes. The ten transistor cycles at ff gave no count error and no wrong-sign correction in both runs, a phase error from 5.00 to 0.46 ns and 6.34 mW. At tt and ss the loop bench gave:

| Figure | tt | ss | Run |
|---|---|---|---|
| band, trim code | 3, 7 | 0, 13 | presets measured in the deck |
| `lock_us` | 0.40 | 0.44 | settling run, schematic bias, PFD, pump and filter with a fitted ring, mux and divider |
| `count_errors`, `correction_sign_errors` | 0, 0 | 0, 0 | transistor run, every block on transistors |
| `power_mw` | 5.39 | 4.62 | transistor run |
| `model_error_pct` | 3.41 | 5.27 | model against both runs, fitted crossover 709 and 684 kHz, zero 60.3 and 44.9 kHz |

`make loop CORNER=tt` ran the whole transistor loop for 5 µs from preset codes on the ring before its bias filter (which leaves every DC figure as it was). It locked by the rule 0.44 µs after the first reference edge, ended 20 ppm from the frequency that the logic's own k gives, and took 96.6 CPU minutes for the main run (19.3 CPU minutes a simulated µs). The model, started from the same state, differs from it by 5.64 % of the step at most over the 5 µs.

The project's own rows add block figures. Every row of the bias, pump, PFD, mux start, divider and ring blocks is met at every corner and both temperature ends, among them a PFD reset pulse of 217.5 to 348.5 ps for both the narrower and the wider pulse, pump up and down currents within 2.04 %, a calibration tap reached within 0.33 mV 32 µs after each change, a least clk_div pulse of 0.360 T, a retiming window of exactly the 100 ps limit at ss and −40 °C, and a ring power of 4.25 mW at tt. These own rows are missed and open: least band gain 130 MHz/V at ss (limit 200), largest 594.5 MHz/V at ff (450), drift 5.09 % at ff (3), band step 8.20 % at ss (5), hold margin 1.7 mV at ss (30 mV), the bandwidth with the trim kept at the other temperature end 0.664 MHz at ff (0.7 to 1.4), the pump match over 20 mismatch samples 12.8 % (3 %), and the mux step error 4.07 ps at ss and −40 °C (4 ps). The three planted faults (a pump trim bit at half weight, the filter's C1 a third of its size, a lock detector that loses lock after three failed cycles) were each caught, by the pump match (24.4 %), the peaking (2.00 dB at ff) and the logic bench.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves above are the vco bench's plot at tt (schematic, `make tuning`), with 125 °C solid and the chosen band at −40 °C dashed. The grey band is 720 to 780 MHz.

![Transistor loop at tt over 5 µs](doc/plots/lock_tt.png)

The lock transient above is the `make loop CORNER=tt` run described above (schematic, every block on transistors).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The phase noise above is the noise bench's estimate at tt (`make noise`), from simulated sensitivities and device noise. ngspice's devices are silent in transient, so this is an estimate and never the jitter of a noiseless run. The bias and V-to-I path sets 63.5 ps of the 63.7 ps, through the flicker of its small mirror devices (xmnd, xmmir and xmnp), while the ring stages give 4.4 ps.

## Getting started

You need the machine's tools on the PATH: `signoff`, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator and Yosys (for the logic's lint test), Python 3.11 with the packages of `requirements.txt`, and the SKY130 kit under `$PDK_ROOT`. Set up the Python packages once:

```
python3 -m pip install -r requirements.txt
```

The make targets are:

| Target | What it does |
|---|---|
| `make check` | unit tests, `signoff run` on every configuration in `signoff/`, and the list of open items; this is the test command that CI runs |
| `make loop CORNER=tt` | the whole transistor loop from preset codes with a 5 ns phase error, about 5 µs and two CPU hours, with its lock time, the model comparison and `doc/plots/lock_CORNER.png` |
| `make model CORNER=ss` | fits the model at the corner, writes `model/corners/CORNER.json` and compares the model with the loop bench's transistor cycles where they exist |
| `make logic` | the cocotb bench of the whole logic with the model closing the loops, and the Icarus reset test |
| `make noise CORNER=tt` | the jitter estimate by source and `doc/plots/phase_noise_CORNER.png` |
| `make tuning CORNER=tt` | the vco bench and `doc/plots/tuning_CORNER.png` |
| `make sweep` | the long runs outside CI, with their records in `doc/sweeps/` (so far the divider's margin sweep) |

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It runs the benches of `signoff/isospan.toml` at the typical, slow and fast corners, at both temperature ends where a row asks and with fixed-seed mismatch where a row has samples, and compares every figure with the specification's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of figures not yet met and parts not yet built, which `make check` prints.

The last whole `.ci/run` took 64 minutes on 8 cores: 3 minutes of set-up and unit tests, 48 minutes of the specification check and 14 minutes of the three faults, 345 CPU minutes in all. That is above the 60 minutes planned, and a 2-core machine would need close to three hours. The loop bench is the longest run and starts about 34 minutes into the specification check. The times below are wall times of single runs under that load.

| Bench | Blocks | Figures | Longest run, and runs |
|---|---|---|---|
| vco | bias, ring | cover_margin_mhz, overlap_mhz, hold_margin_v, kvco_mhz_per_v, kvco_min_mhz_per_v, kvco_max_mhz_per_v, slope_to_chord, drift_pct, band_step_pct | 4.7 min, 6 runs |
| ring | bias, ring | spacing_error_ps, duty, ring_power_mw | 1.2 min, 29 runs |
| pump | bias, pfd, cp, lpf, ring | ref_spur_dbc, reset_min_ps, reset_max_ps, icp_ua | 4.3 min, 9 runs |
| calsettle | bias, cp, lpf | cal_error_mv, settle_tau_us, bias_power_mw | 0.7 min, 7 runs |
| cpdc | bias, cp | match_pct and the pump currents | 0.4 min, 26 runs |
| biasstart | bias | start_us, zero_exit_us, vcal_rth_kohm | 0.4 min, 6 runs |
| muxstart | mux, div30 | dead_starts, start_count_errors | 4.5 min, 6 runs |
| muxsweep | mux, div30 | pulse_min_t, edges_per_fb_min, edges_per_fb_max, step_faults, retime_slack_ps, step_error_ps, period_movement_ps | 8.6 min, 6 runs |
| divfast | div30 | div_errors | 0.6 min, 6 runs |
| model | every block | bandwidth_mhz, peaking_db, spread_ppm, spread_period_us, ssc_dj_ps, jitter_ps and its parts, bandwidth_other_end_mhz | 11.2 min, 23 runs |
| loop | every block, step logic | lock_us, count_errors, correction_sign_errors, power_mw, model_error_pct | 30.1 min, 3 runs |
| logic | RTL, model | failures, reset_unknowns | 3.2 min, 1 run |
| behav | behavioural loop, lpf | lock_us, final_freq_mhz | 0.4 min, 3 runs |
| noise, loop_full, divfast_margin | | read by no row, run by `make noise`, `make loop` and `make sweep` | not in the sign-off run |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file, and `isospan.spice`, which joins them for the loop decks |
| `benches/` | ngspice decks and bench scripts, and `measure.py`, the measurement code they share |
| `rtl/` | the logic, one module a file |
| `model/` | the edge-by-edge model, the shared trim rule, the linear loop and the noise combination, and `corners/`, the fitted parameters that `make model` writes |
| `tests/` | pytest and cocotb tests of the measurement code, the benches, the model and the logic; `tests/cases/` holds the inputs they use and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block pages, the review table, failure notes, sweep records and plots |

The OpenROAD flow of the logic, the ring layout, the datasheet, most of the long runs of `make sweep` and the layout fault are not built yet. Each stands in `signoff/pending`.
