# Divider margin above the fastest band

This record is written by `make sweep` (`benches/sweep.py`) from the `divfast_margin` bench on the schematic netlists, one run for each line. A missing figure is shown as a dash.

| Corner | Temperature (C) | `div_errors` | `strobe_errors` | `div_fmax_margin_pct` | Command |
|---|---|---|---|---|---|
| tt | -40 | 0 | 0 | 70 | `signoff sim signoff/isospan.toml divfast_margin --corner tt --at temp=-40 -j 1 --out build/sweep/divfast_margin_tt_-40` |
| tt | 125 | 0 | 0 | 70 | `signoff sim signoff/isospan.toml divfast_margin --corner tt --at temp=125 -j 1 --out build/sweep/divfast_margin_tt_125` |
| ss | -40 | 0 | 0 | 30 | `signoff sim signoff/isospan.toml divfast_margin --corner ss --at temp=-40 -j 1 --out build/sweep/divfast_margin_ss_-40` |
| ss | 125 | 0 | 0 | 30 | `signoff sim signoff/isospan.toml divfast_margin --corner ss --at temp=125 -j 1 --out build/sweep/divfast_margin_ss_125` |
| ff | -40 | 0 | 0 | 70 | `signoff sim signoff/isospan.toml divfast_margin --corner ff --at temp=-40 -j 1 --out build/sweep/divfast_margin_ff_-40` |
| ff | 125 | 0 | 0 | 70 | `signoff sim signoff/isospan.toml divfast_margin --corner ff --at temp=125 -j 1 --out build/sweep/divfast_margin_ff_125` |
