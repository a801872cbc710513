# Loop bench

The loop bench closes the isospan loop at one corner and judges lock, the step count of the phase selection, the sign of the correction, power and the agreement of the model. The whole transistor loop costs about 12 to 25 CPU minutes a simulated microsecond, depending on the machine's load, so the bench makes two shorter runs that together stand in for one long run, and simulates only what its figures need. `make loop` keeps the long run outside CI.

## Presets

Every run starts from the band and trim code that the logic would reach. The bench measures the ring alone at the eight bands on the mid tap, keeps the band by the search rule, measures that band on the control grid, and takes the trim code from the frequencies at the 0.70 V and 1.00 V taps with the shared rule in `model/trim.py`.

The ring inside the loop runs slower than the ring alone, because the mux loads its phases and the deck's supply differs. The lock voltage is therefore measured in the loop deck itself. One 45 ns run holds the reference and rstb low, starts the filter at the ring's own lock voltage, and reads the frequency of p0 from 20 to 45 ns. The lock voltage for 25 MHz × (30 − 0.072) lies on the ring's local gain through that point, taken from the parabola through the three points of the band's curve nearest to it. The run works in `preset/` of the run folder, because the logic writes its k log into the folder that ngspice runs in.

The lock voltage lies a few mV from the point, so the slope's error hardly moves it. The two 60 ns runs 30 mV apart that the bench made before put it 0.1 mV above the single run at tt and on it at ss and ff, and their secant carried a curvature error of about 0.1 mV itself.

## Settling run

The settling run keeps bias, pfd, cp and lpf as transistors and replaces the ring, mux and div30 by XSPICE models fitted at the corner. It works in `settle/` of the run folder and runs beside the transistor run.

| Part | Model | Fitted from |
|---|---|---|
| ring | `d_osc` at ten times the VCO frequency and a five-stage Johnson counter | the chosen band's f(vctrl) on the control grid, and the phase offsets of a 12 ns ring run at the lock voltage |
| mux | 5:1 lookup tables, odd_req captured at strobe and retimed while both outputs are low | the mux cell's select rules |
| div30 | `d_fdiv` for tick, strobe and fb | the fb delay behind p0 in the transistor pre-run, less the kit buffer and the bridge |
| logic | mash2 and step_ctrl in Icarus through d_cosim | the RTL |

The reference and fb reach the PFD through `sky130_fd_sc_hd__buf_4`. The filter starts at the band's lock voltage and the reference leads the first fb edge by 5 ns. The oscillator's first phase (q0) stays digital. ngspice writes its events to `loop_settle_vco.vcd` after the run (`eprvcd`), and the lock rule reads the VCO edges from there, 25 ps later for the bridge that p0 would have had (see the note on the stall at ff).

The logic of the settling deck also carries a lock watch (`benches/loop_settle_watch.sv`), which pairs each reference edge with its fb edge as the run goes and counts the VCO divided by 30. Once the last 80 phase errors lie within ±0.4 ns of their mean over the last 2 µs, and the VCO frequency over the last 2 µs lies within 60 ppm of the logged k's target, the watch raises `settled` and ngspice stops the run. These limits are tighter than the lock rule's, so the rule is expected to hold where the watch stops, and 80 cycles cover the rule's 3 µs. A run in which the watch never fires goes on to 6 µs. The rule, not the watch, gives `lock_us`. Note that the rule takes its mean over the last 2 µs of the run, so `lock_us` depends on where the run ends. ngspice reports the watch's stop as an interrupted run ("Too many iterations without convergence"), so the bench accepts a run that ends early only when `settled` is high at its last point.

## Transistor run

The transistor run keeps every block as transistors with the logic acting. The filter starts at the lock voltage measured in the deck, the ring starts from a travelling edge and the PFD from its idle state. A 14 ns pre-run finds the first fb edge, about 1 ns after rstb rises at 5 ns, and the reference is placed 5 ns ahead of it, which steps the reference phase from lock. The pre-run runs at the ring's own lock voltage beside the preset run, since the first fb edge comes 6 ns into the run and the few mV to the deck's lock voltage move it by about 10 ps. The run ends 3 ns after the eleventh reference edge, which closes the tenth cycle, about 0.404 µs in all. The bench fails when any of the eleven phase errors is missing. The earlier run of 0.4 µs ended just before the eleventh fb edge and so judged nine cycles.

The bench replays tick, se, so and odd_req against the reference model of the step logic (`tests/logic_reference.py`) and checks clk_div against the logic's step sequence. Every fb period must hold 30 clk_div edges, every clk_div period must be T, 0.9 T or 1.1 T, and each step the logic asks for must reach clk_div, with its sign, within 12 VCO periods of its tick. The correction is judged on the phase error with the logic's steps taken out, since each step moves fb by T/10 and the loop did not cause it.

## Lock rule

`lock_us` is the time from the first reference edge to the first edge after which every phase error stays within ±0.5 ns of its mean over the last 2 µs. At least 3 µs of run must follow that edge, and the mean VCO frequency over the last 2 µs must lie within 100 ppm of 25 MHz × (30 − k/10), with k the mean of the values that the logic itself took over the same cycles. The co-simulation top writes each k as the step controller takes it to `logic_k.txt` in the run folder, and a step is counted one reference period after its entry. The MASH's mean over 50 cycles differs from 0.72 by up to one step, which is why the logged k, not 0.72, sets the target. The figure is not printed when the loop did not lock.

## Model comparison

Both runs write their per-cycle records (`loop_settle_records.json`, `loop_transistor_records.json`) with the reference edge times, the phase errors, the initial vctrl, the k of each fb period, the band and the trim code. `model.compare.compare` starts the model in lock at the same target and steps it through the same reference edges. `model_error_pct` is the larger of the two largest differences, as a share of the 5 ns step. The model's parameters are fitted inside the run at the same corner, so the comparison never reads a stored fit. The bench makes the short fit. It takes the kept band's curve from its own ring presets (the search at the mid tap and the band's curve on the control grid), and simulates only the pump currents and PFD reset widths at the trim code and the filter's admittance, with the model bench's decks. The comparison reads nothing else. The phase spacing errors and the mux path delays stay at zero, since they move an fb edge by a few ps against the 5 ns step, and the other bands' curves and the other temperature end are left out. The whole fit of the model bench (`make model`) still makes every one of those runs, and `make loop` compares its long run with it.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| `lock_us` | settling | lock time by the lock rule |
| `count_errors` | transistor | select mismatches against the reference logic, fb periods without 30 clk_div edges, and lost, extra, late or wrong-sign steps |
| `correction_sign_errors` | transistor | cycles in which the phase error, steps taken out, moves away from zero while above 0.1 ns |
| `power_mw` | transistor | supply power of the loop over its last 0.2 µs, each phase loaded by 30 fF |
| `model_error_pct` | both | model against the two runs |
| `full_lock_us` | whole run | lock time of `make loop` |

## Results

Both tables come from `signoff sim signoff/isospan.toml loop --corner C` at each corner, one run at a time on the shared machine with other work running, on the schematic netlists of the other blocks and the extracted drawn ring of commit 60fdd44. "Before" is the bench of 60fdd44 run with one simulator at a time and the fit it makes with `--jobs 3` (the search and the kept band, the pump, the filter, the phase spacing and the mux steps). "After" is the bench of commit 029b9d6 with every run in turn. The `--jobs 2` run at tt gave the same figures in 7.0 wall minutes and 8.9 CPU minutes of the bench.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band, trim code | 5, 10 | 5, 10 | 0, 20 | 0, 20 | 7, 3 | 7, 3 |
| lock voltage in the deck (V) | 0.8482 | 0.8481 | 0.9254 | 0.9254 | 0.5919 | 0.5919 |
| `lock_us` (settling run) | 0.440 | 0.440 | 0.520 | 0.520 | 0.360 | 0.360 |
| `count_errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| `correction_sign_errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles judged | 9 | 10 | 9 | 10 | 9 | 10 |
| `power_mw` | 12.858 | 12.855 | 11.270 | 11.270 | 13.198 | 13.194 |
| `model_error_pct` | 4.39 | 4.86 | 7.34 | 4.36 | 7.27 | 5.41 |
| CPU minutes of the bench | 11.9 | 8.0 | 10.7 | 9.0 | 12.1 | 9.3 |

`model_error_pct` moved with the short fit. Before, the worst cycle was the eighth or seventh of the transistor run at tt and ss and the fifth of the settling run at ff. After, it is the third cycle of the transistor run at every corner, where the logic takes its first two steps and the model, without the mux path delays, places them a little differently. Every figure meets its row as before.

`make loop CORNER=tt` ran the whole transistor loop for 5 µs on the ring of commit d4cc30a (before the doubled reference branches), from the deck's lock voltage less 4.03 mV at band 2 and trim code 7. It locked by the rule 0.440 µs after the first reference edge, ended at 748.181 MHz against 748.200 MHz from the logic's k (−25 ppm), and took 104.6 CPU minutes for the main run (20.9 CPU minutes a simulated µs). The model started from the same state differs from it by 7.16 % of the step at most over the 5 µs. The phase error and vctrl of that run are plotted in `doc/plots/lock_tt.png`. That run has not been repeated on the drawn ring.

## Run time

The sign-off must come to at most 200 run-minutes, with no run over 15 minutes, so that CI fits in 120 minutes on a 2-core machine. The loop bench is held to 30 CPU minutes for its three corners, every process it starts counted, to 12 minutes of wall time a run and to two simulators at once.

| Part | CPU minutes at tt before | after | What changed |
|---|---|---|---|
| ring presets (search and the kept band's curve) | 0.4 | 0.5 | nothing |
| preset runs and pre-run | 2.9 | 1.0 | one 45 ns preset run in place of two of 60 ns, and a 14 ns pre-run in place of 70 ns, side by side |
| transistor run | 5.6 | 4.8 | ten whole cycles, 0.404 µs in place of 0.4 µs; the CPU time moves with the machine's load |
| settling run | 1.4 | 1.3 | nothing |
| model fit | 1.6 | under 0.5 | the short fit, pump and filter only |
| whole bench | 11.9 | 8.0 | |

The three corners came to 34.7 CPU minutes before (10.7 at ss, 12.1 at ff) and 26.3 after. With `--jobs 2` the settling run and the fit end while the transistor run goes on, so a run lasts about as long as the ring presets, the preset run and the transistor run. The whole transistor loop cost 12 to 14 CPU minutes a simulated µs in these runs, so the ten cycles alone take about 5 CPU minutes at each corner.

## Running it

To run the bench at one corner, use:

    signoff sim signoff/isospan.toml loop --corner tt

The sign-off command passes `--jobs 2`. The preset run and the pre-run then run side by side, and the settling run and the short model fit run in turn in a second thread beside the transistor run, so at most two simulators run at once. The settling run works in `settle/` and the fit in `model_fit/`. Without `--jobs` every run is made in turn, with the same figures. The bench prints its CPU time by part at the end.

To run the whole transistor loop from preset codes and write `doc/plots/lock_tt.png`, use:

    make loop CORNER=tt

The whole run starts the filter below the deck's lock voltage by the charge that the 5 ns lead will pump, fref × 5 ns × 30 / (Kvco × R × (C1 + C2)), with Kvco the ring's local gain at its lock voltage. It takes about two CPU hours, and its model comparison runs the model bench's whole fit.
