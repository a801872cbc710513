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

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, with junction areas and estimated wire loads. The logic is synthesisable SystemVerilog in `rtl/`, and the transistor loop runs it in Icarus through ngspice's d_cosim. The block pages are `doc/ring.md`, `doc/phase_select.md` and `doc/step_logic.md`; the review of the plan and the test covering each finding are in `doc/design_review.rst`; each design failure met so far has a note in `doc/failures/`.

## Results

The figures below come from the last whole `signoff run` of `signoff/isospan.toml` on the schematic netlists (no layout is drawn yet), at tt, ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), each at −40 and 125 °C where the row asks. "Worst" is the worst value over those runs. Rows marked open stand in `signoff/pending` with their reason.

| Row of the specification | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| One band covers 720 to 780 MHz in the window (margin) | ≥ 0 MHz | 22.9 MHz | ss, 125 °C | vco bench, schematic | met |
| Adjacent bands overlap (least overlap) | ≥ 0 MHz | 91.5 MHz | ss, 125 °C | vco bench, schematic | met |
| Band holds 746.4 to 750 MHz at the other temperature end, supply 1.71 to 1.89 V, ±½ band step (margin) | ≥ 0 V | 0.0017 V | ss, 125 °C | vco bench, schematic | met, no margin |
| Adjacent-phase spacing error, 20 mismatch samples | ≤ 12 ps | 7.4 ps | tt, sample 5 | ring bench, schematic | met |
| Adjacent-phase spacing error, nominal | ≤ 12 ps | 1.95 ps | ss | ring bench, schematic | met |
| Reference spur, SSC off | ≤ −35 dBc (stretch −40) | −95.3 dBc | ss | pump bench, schematic | met |
| Lock from preset codes with a 5 ns phase error | ≤ 10 µs | not measured | tt | loop bench, schematic | open |
| Power of the locked loop, 30 fF on each phase | ≤ 30 mW | not measured | tt | loop bench, schematic | open |
| Bandwidth, peaking, spread depth and period, SSC jitter, integrated jitter | see the specification | not measured | | model bench | open, no model yet |
| Model against transistors on a phase step | ≤ 20 % | not measured | | loop bench | open, no model yet |
| Logic bench, reset test, flow slack and violations | see the specification | not measured | | logic and flow benches | open, not built yet |

In the last whole run the ten-cycle transistor loop (bench `loop`, schematic, every block as transistors and the step logic acting) took the phase error from 5.00 ns to 2.20 ns at tt, to 2.43 ns at ss and to 2.14 ns at ff, with vctrl rising by 24, 35 and 17 mV, so the loop corrects in the right direction at every corner. It drew 5.4 mW at tt, 4.6 mW at ss and 6.3 mW at ff over its last 0.2 µs, and one simulated microsecond cost 19 to 24 CPU minutes. It had not locked, so that power is not the locked figure of the row. The behavioural loop (bench `behav`) locks in 0.32 to 1.48 µs at the three corners. The reference spur of the pump bench has no mismatch in it and sits near the numerical floor of the simulation, so it shows that the spur is far below −40 dBc rather than where it lies.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves above are the vco bench's plot at tt, with 125 °C solid and −40 °C dashed, from the last whole run (schematic). The grey band is 720 to 780 MHz. The plot below is the lock-transient plot that `benches/loop.py` wrote for a 2 µs run of the whole transistor loop at tt (schematic, `--stop-us 2`, run outside sign-off on the header and netlists of a `signoff sim` run of `loop`). The phase error fell from 5.00 ns to 0.59 ns and vctrl settled near 0.842 V, 17 mV above the preset, at 17 CPU minutes a simulated microsecond. The lock rule needs 3 µs of run after the lock edge, so this run gives no lock time. Both plots are copied unchanged from the bench run folders.

![Transistor loop at tt over 2 µs](doc/plots/lock_tt_2us.png)

The project's own rows add block figures: the calibration tap is reached within 0.33 mV (ss, 125 °C) 32 µs after each tap change, the PFD reset pulse lies within 220 to 349 ps, pump up and down currents match within 2.0 %, the ring draws 4.25 mW at tt, and the mux and divider pass the odd_req sweep with a least clk_div pulse of 0.351 T (limit 0.35 T) and exactly 30 edges per fb period. Four oscillator rows are missed and open: least band gain 130 MHz/V at ss (limit 200), largest band gain 594.5 MHz/V at ff (limit 450), drift 5.09 % at ff (limit 4 %) and band step 8.20 % at ss (limit 7 %).

## Getting started

You need the machine's tools on the PATH: `signoff`, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator and Yosys (for the logic's lint test), Python 3.11 with the packages of `requirements.txt`, and the SKY130 kit under `$PDK_ROOT`. Set up the Python packages once:

```
python3 -m pip install -r requirements.txt
```

Run the whole transistor loop at one corner from preset band and trim codes with a 5 ns phase error:

```
make loop CORNER=tt
```

It measures the ring at the corner to choose the preset band, trim code and vctrl, runs 6 µs of the loop with every block as transistors and the step logic acting, prints the lock time when the loop locks, and writes `doc/plots/lock_CORNER.png`. The run takes about two hours of CPU at tt.

Run the unit tests, sign-off on every configuration in `signoff/`, and the list of open items:

```
make check
```

This is the test command that CI runs.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It runs the benches of `signoff/isospan.toml` at the typical, slow and fast corners (ss at 1.71 V and 125 °C, ff at 1.89 V and −40 °C), at both temperature ends where a row asks, and with fixed-seed mismatch where a row has samples, and compares every figure with the specification's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of figures not yet met and parts not yet built, which `make check` prints.

Each run of a bench takes one core. In the last whole run on 8 cores the specification check took 48 minutes, and the runs added up to about 350 core-minutes, so a machine with 2 cores needs close to three hours. The times below are wall times of single runs under that load.

| Bench | Blocks | Figures | Longest run, and runs, in the last whole run |
|---|---|---|---|
| vco | bias, ring | cover_margin_mhz, overlap_mhz, hold_margin_v, kvco_mhz_per_v, slope_to_chord, drift_pct, band_step_pct | 5.8 min a run, 6 runs |
| ring | bias, ring | spacing_error_ps, duty, ring_power_mw | 1.1 min a run, 23 runs |
| pump | bias, pfd, cp, lpf, ring | ref_spur_dbc, reset_ps, icp_ua | 3.4 min a run, 9 runs |
| calsettle | bias, cp, lpf | cal_error_mv, settle_tau_us, bias_power_mw | 0.5 min a run, 7 runs |
| cpdc | bias, cp | match_pct, icp0_ua, icp12_ua, icp31_ua | 0.4 min a run, 6 runs |
| biasstart | bias | start_us, zero_exit_us, vcal_rth_kohm | 0.3 min a run, 6 runs |
| muxstart | mux, div30 | dead_starts, start_count_errors | 11.0 min a run, 9 runs |
| muxsweep | mux, div30 | pulse_min_t, edges_per_fb_min, edges_per_fb_max, step_faults, retime_slack_ps | 20.6 min a run, 6 runs |
| divfast | div30 | div_errors | 3.6 min a run, 6 runs |
| behav | behavioural loop, lpf | lock_us, final_freq_mhz | 0.2 min a run, 3 runs |
| loop | all seven blocks, step logic | preset_band, trim_code, preset_vctrl, phase_error_first_ns, phase_error_last_ns, vctrl_change_mv (lock_us and power_mw when locked) | 14.3 min a run, 3 runs |
| loop_full | all seven blocks, step logic | as loop, over 6 µs (`make loop`) | about 2 h, not in the sign-off run |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file, and `isospan.spice`, which joins them for the loop decks |
| `benches/` | ngspice decks and bench scripts, and `measure.py`, the measurement code they share |
| `rtl/` | step logic (mash2, step_ctrl, reset synchroniser) |
| `tests/` | pytest tests of the measurement code, the benches and the logic; `tests/cases/` holds the inputs they use |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block pages, the review table, failure notes and plots |

The model, the rest of the logic (sequencer, band search, gain trim, lock detection, registers, profile), the ring layout, the OpenROAD flow of the logic and the make targets `model`, `logic`, `ring`, `datasheet` and `sweep` are not built yet. Each stands in `signoff/pending`.
