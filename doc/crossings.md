# Corner crossings

The sign-off corners pair slow transistors with a hot die and fast transistors with a cold one, and they move the resistors and capacitors with the transistors. The specification's ranges allow other pairings, so the shortest bench of each block was run once at four crossings, outside CI. The runs are on the schematic netlists, except the ring's, which is extracted. The crossings were not run again for the whole sign-off run of commit cc071c9, and the benches (plain decks, shorter runs), the filter's C2 (from 6 to 8 pF) and the bias ladder, which now hangs from the ring regulator's vtop, have since been changed without rerunning them, so each table below names the commit of its runs.

| Crossing | Process | Supply (V) | Temperature (°C) | res and cap |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 | −40 | high |
| `ff_hot_low` | ff | 1.71 | 125 | low |
| `ss_rc_low` | ss | 1.71 | 125 | low |
| `ff_rc_high` | ff | 1.89 | −40 | high |

`signoff sim` runs only the corners of its configuration, so you run a crossing from a scratch configuration kept outside the repository. It holds the four `[[corner]]` tables above, `kind = "models"`, `kit = "sky130"`, the `[library]`, `[[cell]]` and `[spice]` sections of `signoff/isospan.toml` and the `[[bench]]` sections of the benches below, and no rows. From the repository root you then run, for example, `signoff sim /path/to/crossings.toml cpdc --corner ss_rc_low -j 1`. `divfast` takes its clock frequency from the process of the crossing.

## Results

Each figure is compared with the limit of the project's own row that reads it. The bias, cp, pfd and lpf rows come from the runs of commit b594b39, the mux rows from those of commit 155345a, the div30 row from the first crossing runs of commit 517110c, and the ring rows from those of commit fef1640. The CPU time is that of the whole `signoff sim` run.

| Block | Bench | Figure (row limit) | `ss_cold` | `ff_hot_low` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|---|---|
| bias | `biasstart` | `start_us` (≤ 5) | 0.994 | 1.067 | 1.120 | 0.871 |
| bias | `biasstart` | `zero_exit_us` (≤ 2) | 0.287 | 0.190 | 0.270 | 0.282 |
| bias | `biasstart` | `vcal_rth_kohm` (≤ 5) | 4.548 | 3.222 | 3.458 | 3.760 |
| cp | `cpdc` | `match_pct` (≤ 3) | 1.09 | 2.39 | 2.54 | 0.33 |
| pfd | `pump` | `reset_min_ps` (150 to 500) | 335.6 | not measured | 344.5 | 217.7 |
| pfd | `pump` | `reset_max_ps` (150 to 500) | 341.2 | not measured | 348.5 | 220.6 |
| pfd | `pump` | `ref_spur_dbc` (≤ −35) | −94.72 | not measured | −86.59 | −96.15 |
| lpf | `calsettle` | `cal_error_mv` (≤ 1) | 0.205 | 0.006 | 0.007 | 0.171 |
| mux | `muxstart` | `dead_starts` (0) | 0 | 0 | 0 | 0 |
| mux | `muxstart` | `start_count_errors` (0) | 0 | 0 | 0 | 0 |
| div30 | `divfast` | `div_errors` (0) | 0 | 0 | 0 | 0 |
| ring | `ring` | band and vctrl at 750 MHz | band 0 at 0.860 V | band 7 at 0.448 V | band 3 at 0.788 V | band 3 at 0.915 V |
| ring | `ring` | `spacing_error_ps` (≤ 12) | 3.896 | 4.133 | 3.806 | 4.505 |
| ring | `ring` | `duty` (≤ 0.55) | 0.491 | 0.506 | 0.503 | 0.506 |
| ring | `ring` | `ring_power_mw` (≤ 12) | 9.65 | 11.12 | 11.71 | 11.19 |
| ring_reg | `reg` | operating point of the ring on vring | band 0 at 1.2 V, 586.5 MHz | band 5 at 0.896 V, 750.4 MHz | band 0 at 0.811 V, 749.9 MHz | band 0 at 1.2 V, 678.0 MHz |
| ring_reg | `reg` | vring at the operating point (V) | 1.5057 | 1.5135 | 1.6143 | 1.4270 |
| ring_reg | `reg` | `rejection_db` (≥ 20) | 33.63 | 21.87 | 18.79 | 35.88 |
| ring_reg | `reg` | `ring_pushing_mhz_per_v` (−50 to 50) | +34.51 | +78.21 | +105.20 | +35.55 |
| ring_reg | `reg` | `phase_margin_deg` (≥ 45) | 86.16 | 88.99 | not measured | 84.67 |
| ring_reg | `reg` | `headroom_mv` (≥ 50) | 165.28 | not run | not measured | not run |
| ring_reg | `reg` | `start_us` (≤ 640) | 414.50 | 258.10 | not measured | 407.36 |
| ring_reg | `reg` | `power_mw` (≤ 0.5 at tt) | 0.2093 | 0.3408 | 0.3658 | 0.2215 |

The bias, cp, pfd and lpf rows were run again at commit b594b39 on the blocks of that commit with the resized drawn ring, one `signoff sim` run of the four benches over the four crossings (17.6 minutes wall on a loaded machine). The bias, cp and lpf figures came out as before, within the last digit. The pump bench, which measures the PFD rows, needs the ring at 750 MHz inside its tuning grid, and at `ff_hot_low` band 7 stays above 755 MHz, so the bench stops there, the same shortfall as at ff and 125 °C (listed in `signoff/pending`). At `ss_rc_low` the gain at lock is 123.7 MHz/V and the trim takes its last code (31). The cp row was also rerun after the pump's mirror resize (see the pump page). Before it, `ss_rc_low` read 3.293 %, a miss, with the up source short of headroom at vctrl 1.2 V. The div30 cell has not changed since its crossing run at commit 517110c, and the mux sweep, which is not the mux's shortest bench, has not been run at the crossings.

The ring rows come from the extracted ring (`make ring`, fingers joined) of the resized ring with its decoupling and the V-to-I of 34.4 µm degeneration at commit fef1640, one `signoff sim` run of the `ring` bench over the four crossings side by side (1.3 minutes wall, 2.8 CPU minutes). Every row holds at every crossing. At `ff_hot_low` the ring reaches 750 MHz only at 0.448 V, below the control window's 0.5 V, the same shortfall as ff at 125 °C in the vco bench, which is listed in `signoff/pending`; the first drawn ring, before it was resized, reached 750 MHz only there (band 0 at 1.436 V) and stopped at the other three.

The mux rows were rerun on the mux of commit 155345a, with the select device of each 2:1 NAND2 next to ground and the small select pull-up, at commit 155345a (schematic, one `signoff sim` run a crossing, four side by side). In every crossing the three invalid codes and the complementary start each gave 2 fb edges in the start window, one step for each request and no count error.

| Bench | CPU time a run (min) |
|---|---|
| `biasstart` | 0.2 to 0.3 |
| `cpdc` | 0.2 to 0.4 |
| `calsettle` | 0.5 |
| `divfast` | 0.4 to 0.5 |
| `muxstart` | 3.2 to 3.7 |
| `pump` | 2.2 to 3.3 |
| `ring` (extracted) | 2.8 for the four crossings together |
| `reg` (extracted ring) | 7.7 at `ss_cold`, 9.1 at `ff_hot_low`, about 4.8 at `ss_rc_low` (stopped), 5.6 at `ff_rc_high` |

In those runs every figure of the bias, pump, filter, mux, divider and ring that was measured holds its row at the four crossings, and the ring reaches 750 MHz at each, at `ff_hot_low` below the control window. The first pump missed the match at `ss_rc_low` (3.293 %), where the up current at trim code 31 fell from 103.7 µA to 101.0 µA as vctrl rose to 1.2 V with 1.71 V and 125 °C. The resized mirrors give 2.54 % there, the closest of the four crossings to its limit, so a wider up cascode is the next step if that margin is needed.

`muxsweep` was left out because `muxstart` is the mux's shortest bench.

### Ladder on vtop

These runs are of the bias ladder on the regulator's vtop, which was not kept in this round (see the note on the ladder on vtop and the loop's correction count). The bias, cp, pfd and lpf figures of the design as it stands are those of the table above.

The bias, cp, pfd and lpf benches were run again with the bias ladder on the ring regulator's vtop, on the benches and cells of commit 9925b81, one `signoff sim` run of each bench over the crossings with `-j 2` from the scratch configuration above. The column "vdd" gives the same run on commit 037bd8a, the ladder on vdd, where it differs from the table above. The pump bench was not run at `ff_hot_low`, where it stops as before.

| Bench | Figure (row limit) | `ss_cold` | `ff_hot_low` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|---|
| `biasstart` | `start_us` (≤ 5) | 73.82 (vdd 1.003) | 26.66 (vdd 1.067) | 27.91 (vdd 1.121) | 67.79 (vdd 0.867) |
| `biasstart` | `zero_exit_us` (≤ 2) | 72.98 | 25.93 | 27.14 | 67.03 |
| `biasstart` | `vcal_rth_kohm` (≤ 5) | 2.605 | 2.114 | 2.240 | 2.449 |
| `biasstart` | vtop (V) | 1.206 | 1.213 | 1.299 | 1.142 |
| `cpdc` | `match_pct` (≤ 3) | 1.20 | 2.33 | 3.61 | 0.31 |
| `cpdc` | Icp at code 31 (µA) | 88.97 (vdd 84.11) | 108.47 (vdd 101.70) | 118.09 (vdd 103.51) | 83.13 (vdd 91.73) |
| `calsettle` | `cal_error_mv` (≤ 1) | 0.025 | 0.001 | 0.001 | 0.008 |
| `pump` | `reset_min_ps`, `reset_max_ps` (150 to 500) | 335.6, 341.2 | not run | 344.5, 348.5 | 203.9, 206.5 (vdd 216.6, 219.8) |
| `pump` | `ref_spur_dbc` (≤ −35) | −97.29 | not run | −89.22 (vdd −90.04) | −99.68 (vdd −99.60) |

vtop is a gain of nbias, and nbias rises with the bias current when the resistors are low, so vtop lies 8.2 % above 1.2 V at `ss_rc_low` and 4.8 % below it at `ff_rc_high`. vref and the taps follow it. The pump current at a code then rises by 14 % at `ss_rc_low` against the ladder on vdd, the up source runs short of headroom at vctrl 1.2 V, and the match misses with 3.61 % (`doc/failures/cp_match_vtop_rc_low.md`). The calibration error holds, and so does the trim's Kvco × Icp × R, since the taps follow vtop as well. The start rows miss at every crossing for the reason given in `doc/failures/bias_start_regulator_filter.md`. The reset pulses at `ff_rc_high` came out 13 ps narrower than with the ladder on vdd, inside their row, and the cause was not traced.

### Regulator

The regulator rows come from the schematic regulator and bias cell, the bias ladder on vdd, with the extracted ring (`make ring`, fingers joined) on vring as their load, on the cells and bench of commit 49477e9, one `signoff sim CONFIG reg -j 4` run of the four crossings side by side from the scratch configuration above (11.9 minutes of wall time). The CPU time is the simulator's, as the bench prints it. No headroom is printed at the ff crossings, since that row is run at ss only.

| Figure (row limit) | `ss_cold` | `ff_hot_low` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|
| vring (V, no row) | 1.5073 | 1.5188 | 1.6172 | 1.4329 |
| Operating point | band 0 at 1.2 V, 588.6 MHz | band 5 at 0.850 V, 750.5 MHz | band 0 at 0.790 V, 750.0 MHz | band 0 at 1.2 V, 687.5 MHz |
| `rejection_db` (≥ 20) | 29.95 | 20.89 | 18.30, missed | 31.46 |
| `ring_pushing_mhz_per_v` (±50) | +48.54 | +85.00, missed | +109.5, missed | +52.29, missed |
| `phase_margin_deg` (≥ 45) | 85.6 | 89.4 | not measured | 83.8 |
| `headroom_mv` (≥ 50) | 159.6 | | not measured | |
| `start_us` (≤ 640) | 420.5 | 257.2 | not measured | 413.1 |
| CPU (s) | 455 | 493 | | 377 |

`ss_cold` is the sign-off corner ss at −40 °C, and its figures equal those of that corner in the `.ci/run` of 49477e9. vring follows the bias cell's nbias, which follows the resistor corner where the resistors move against the transistors, so it sits 7.8 % high at `ss_rc_low` and 4.5 % low at `ff_rc_high`, where today's ring reaches only 687 MHz on it. At `ss_rc_low` the loop gain is 0.589 at the lowest tone, 1.5 MHz, so no tone pair brackets the crossover and the run fails after its rejection and pushing figures, without a phase margin, headroom or start-up figure. The rejection misses there (18.30 dB) and lies 0.89 dB above its row at `ff_hot_low`, where nbias moves most with the supply. The pushing misses at three crossings, as it does at the sign-off corners tt, ss at 125 °C and ff, for the reason given on the regulator page. Each miss stands in `signoff/pending` under `corner_crossings`. The earlier runs of the first regulator, with the bias ladder on vtop, are described in the failure notes on the regulator.
