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


Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, with junction areas and estimated wire loads. The logic is synthesisable SystemVerilog in `rtl/`: a sequencer that waits for the bias, searches the band and trims the pump by counting `tick` against the reference, a lock detector, a register block, the spread profile, the MASH modulator and the step controller. The edge-by-edge loop model in `model/` takes its parameters from block simulations at each corner, and it closes the loops of the logic's cocotb bench. The block pages are in `doc/` (ring, pump, phase selection, step logic, logic, model, noise, loop bench), the review of the plan and the test covering each finding are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

## Results

The figures below come from the last whole `signoff run` of `signoff/isospan.toml`, made by `.ci/run` on a clean clone of commit a0ae80b (the present design; later commits change only documents and the pending list), on the schematic netlists (no layout is drawn yet). The corners are tt, ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), each also at −40 and 125 °C where the row asks. "Worst" is the worst value over those runs, and "run" says which bench made it and whether it comes from the model or the schematic. Rows marked open stand in `signoff/pending` with their reason.

| Row of the specification | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| One band covers 720 to 780 MHz in the window (margin) | ≥ 0 MHz | 27.4 MHz | ss, 125 °C | vco bench, schematic | met |
| Adjacent bands overlap (least overlap) | ≥ 0 MHz | 96.9 MHz | ss, 125 °C | vco bench, schematic | met |
| Band holds 746.4 to 750 MHz at the other temperature end and both supply ends (margin) | ≥ 0 V | 0.152 V | ff, 125 °C | vco bench, schematic | met |
| Adjacent-phase spacing error, 20 mismatch samples | ≤ 12 ps | 6.92 ps | tt, sample 11 | ring bench, schematic | met |
| Adjacent-phase spacing error, nominal | ≤ 12 ps | 1.84 ps | ss | ring bench, schematic | met (2.07 ps at ss and −40 °C in the own row at both ends) |
| Reference spur, SSC off | ≤ −35 dBc (stretch −40) | −86.9 dBc | ss | pump bench, schematic | met |
| Bandwidth after trim | 0.7 to 1.4 MHz | 0.951 to 1.001 MHz | ff, tt | model bench, model | met |
| Peaking after trim | ≤ 1.5 dB | 0.77 dB | ff | model bench, model | met |
| Spread depth | 4600 to 5000 ppm | 4899 to 4904 ppm | ff, tt | model bench, model | met |
| Spread period | 32.67 to 33.33 µs | 32.971 to 33.004 µs | ff, ss | model bench, model | met |
| SSC deterministic jitter, nominal phases | ≤ 35 ps (stretch 25) | 28.6 ps | ff | model bench, model | met, stretch missed |
| SSC deterministic jitter, worst of 20 mismatch samples | ≤ 35 ps | 29.1 ps | tt, sample 3 | model bench, model | met |
| Integrated jitter 10 kHz to 12.5 MHz, SSC off | ≤ 15 ps | 13.1 ps | tt | model bench, model estimate | met |
| Lock from preset codes with a 5 ns phase error, at tt | ≤ 10 µs | 0.44 µs | tt | loop bench, settling run | met |
| Lock at every corner | ≤ 10 µs | 0.44 µs | tt, ss, ff | loop bench, settling run | met |
| Power of the locked loop, 30 fF on each phase | ≤ 30 mW | 13.24 mW | tt | loop bench, transistor run | met |
| Model against transistors on the phase step | ≤ 20 % | 5.11 % | ss | loop bench, model against both runs | met |
| Logic bench failures | 0 | 0 | | logic bench, RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | logic bench, RTL in Icarus | met |
| Flow slack and violations | see the specification | not run | | flow | open, not built yet |

The loop bench gave:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band, trim code | 3, 8 | 0, 14 | 7, 3 | presets measured in the deck |
| `lock_us` | 0.44 | 0.44 | 0.44 | settling run, schematic bias, PFD, pump and filter with a fitted ring, mux and divider |
| `count_errors`, `correction_sign_errors` | 0, 0 | 0, 0 | 0, 0 | transistor run, every block on transistors |
| `power_mw` | 13.24 | 11.47 | 15.04 | transistor run |
| `model_error_pct` | 4.86 | 5.11 | 4.73 | model against both runs |

The settling run now stops once the co-simulated lock watch has seen lock hold for 80 reference cycles, and the lock rule then reads the run as before. At ff it no longer stalls, since the ring's p0 stays in the digital domain of the deck (see `doc/failures/loop_settle_timestep.md`). The bench runs its settling path, its transistor path and its model fit side by side as three ngspice processes, each on one thread, and the model fit takes the chosen band's curve from the bench's own search.

`make loop CORNER=tt` ran the whole transistor loop for 5 µs from preset codes (band 2, trim code 7) on the ring of commit d4cc30a, the ring before this round's doubled reference branches, whose DC gate voltages and so stage currents are the same by design while the search at tt now keeps band 3. It locked by the rule 0.44 µs after the first reference edge and ended at 748.181 MHz, 25 ppm from the 748.200 MHz that the logic's own k (0.7200 over the last 2 µs) gives. The main run took 104.6 CPU minutes (20.9 CPU minutes a simulated µs), and the whole target 115 CPU minutes. The model, fitted in the same run and started from the same state, differed from it by 7.16 % of the step at most over the 5 µs.

The project's own rows add block figures. Every row of the bias, pump, PFD, mux start, mux sweep, divider and ring blocks is met at every corner and both temperature ends, among them a PFD reset pulse of 216.3 to 348.5 ps for both the narrower and the wider pulse, pump up and down currents within 2.20 % (2.04 % in the worst of 20 mismatch samples), a reference spur of −94.8 dBc in the worst of 20 mismatch samples, a mux step error of 1.51 to 2.14 ps against 4 ps, the oscillator's drift within 1.72 %, a hold margin of 0.152 V against the 30 mV the hold budget asks, and a ring power of 11.97 mW at tt against 12 mW, which leaves almost no margin since the references were doubled for the jitter. These own rows are missed and open, each with its attempts in `doc/failures/`: least band gain 136.4 MHz/V at ss and 125 °C (limit 200), largest 547.4 MHz/V at ff and −40 °C (450), band step 7.22 % at ss and −40 °C (5), supply pushing +142.8 MHz/V at ss and −185.9 MHz/V at tt, both at −40 °C (±50), and the bandwidth with the trim kept at the other temperature end, 0.654 MHz at ff (0.7 to 1.4). The three planted faults (a pump trim bit at half weight, the filter's C1 a third of its size, a lock detector that loses lock after three failed cycles) were each caught, by the pump match (23.9 %), the peaking (2.05 dB at ff) and the logic bench.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves above are the vco bench's plot at tt for the present ring (schematic, `make tuning`), with 125 °C solid and the chosen band at −40 °C dashed. The grey band is 720 to 780 MHz.

![Transistor loop at tt over 5 µs](doc/plots/lock_tt.png)

The lock transient above is the `make loop CORNER=tt` run described above (schematic, every block on transistors, on the ring of commit d4cc30a).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The phase noise above is the noise bench's estimate at tt for the present ring (`make noise`, 13.1 ps), from simulated sensitivities and device noise; the model bench's own estimate in the whole run gave 13.07 ps. ngspice's devices are silent in transient, so this is an estimate and never the jitter of a noiseless run. In the model bench's estimate the bias and V-to-I path sets 12.5 ps, mostly through the flicker of the nmos reference `xmnd` (8.1 ps), the summing diode `xmps` and `xmnp` (4.9 ps each), while the ring stages give 3.6 ps.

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

The last whole `.ci/run` (clean clone of commit a0ae80b, empty HOME, 8 cores) ended SIGNOFF OPEN with exit 0 after 51.5 minutes: about 3 minutes of set-up and unit tests (481 passed), 43 minutes of the specification check and 6 minutes of the three faults. The check is bound by the sum of its runs, about 330 run-minutes on 8 workers. The loop bench (19.3 minutes at its longest corner) starts about 16 minutes into the check, and the model bench runs its band sweeps, mux run and noise estimate side by side, which keeps the fault on the filter to 6 minutes. A 2-core machine would need close to three hours. The times below are wall times of single runs under that load.

| Bench | Blocks | Figures | Longest run, and runs |
|---|---|---|---|
| vco | bias, ring | cover_margin_mhz, overlap_mhz, hold_margin_v, kvco_mhz_per_v, kvco_min_mhz_per_v, kvco_max_mhz_per_v, slope_to_chord, drift_pct, band_step_pct, pushing_mhz_per_v | 4.0 min, 6 runs |
| ring | bias, ring | spacing_error_ps, duty, ring_power_mw | 2.1 min, 29 runs |
| pump | bias, pfd, cp, lpf, ring | ref_spur_dbc, reset_min_ps, reset_max_ps, icp_ua | 5.7 min, 9 runs |
| pumpspur | bias, pfd, cp, lpf | ref_spur_dbc over mismatch samples | 2.3 min, 20 runs |
| calsettle | bias, cp, lpf | cal_error_mv, settle_tau_us, bias_power_mw | 1.0 min, 7 runs |
| cpdc | bias, cp | match_pct and the pump currents | 0.7 min, 26 runs |
| biasstart | bias | start_us, zero_exit_us, vcal_rth_kohm | 0.4 min, 6 runs |
| muxstart | mux, div30 | dead_starts, start_count_errors | 3.2 min, 6 runs |
| muxsweep | mux, div30 | pulse_min_t, edges_per_fb_min, edges_per_fb_max, step_faults, retime_slack_ps, step_error_ps, period_movement_ps | 5.9 min, 6 runs |
| divfast | div30 | div_errors | 0.5 min, 6 runs |
| model | every block | bandwidth_mhz, peaking_db, spread_ppm, spread_period_us, ssc_dj_ps, jitter_ps and its parts, bandwidth_other_end_mhz | 6.5 min, 23 runs |
| loop | every block, step logic | lock_us, count_errors, correction_sign_errors, power_mw, model_error_pct | 19.3 min, 3 runs |
| logic | RTL, model | failures, reset_unknowns | 5.5 min, 1 run |
| behav | behavioural loop, lpf | lock_us, final_freq_mhz | 0.3 min, 3 runs |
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
