# Loop model

The loop model in `model/` steps the charge-pump loop from one edge to the next. It holds the filter state, the VCO phase, the PFD state and the select state, and it moves them exactly between events. Its parameters are fitted by block simulations at the corner and sample being judged, so the bandwidth, peaking, spread and SSC jitter rows are read from the model of the circuits as simulated.

## Equations

The pump current is constant between two events: `I = Iup·up − Idn·dn`, with the measured up and down currents at the trim code. The filter is C2 on vctrl and R in series with C1. With the total charge `q = C1·vC1 + C2·vctrl` and the voltage across R `u = vctrl − vC1`,

    dq/dt = I
    du/dt = I/C2 − u/τ,   τ = R·C1·C2 / (C1 + C2)

so over an interval `t` the model sets `q += I·t` and `u = u∞ + (u − u∞)·exp(−t/τ)` with `u∞ = I·τ/C2`. While the gain trim forces a tap, vctrl is tied to the tap through the ladder resistance and the pump is off, and the same two states are moved with the exact solution of that second-order system.

The VCO phase θ (in VCO cycles) follows the band's measured curve, `dθ/dt = f(vctrl, band)`, a monotone piecewise cubic (PCHIP) through the points on the control grid, straight beyond its ends. Over an interval the model integrates vctrl in closed form and applies the slope of the curve at the interval's start, so no time step is involved. The gain at a point is that local slope everywhere the model takes one, in the event model, the linear loop, the noise estimate's operating point and the lock point. A lock point just above a grid point therefore takes the gain of the curve there, not that of the grid segment above it.

Phase `pi` reaches `clk_div` at `θ = m + i/10 + ei + di·f`, where `ei` accumulates the measured spacing errors of the ring and `di` is the measured delay of that phase's path through the mux. A step from `pa` to `pb` therefore carries the measured step error `db − da`. Every tenth `clk_div` edge is a tick, and every third tick is an fb edge, the first tick among them. A select change at a tick moves the following `clk_div` edges, as the mux does once `strobe` has captured `odd_req`.

The PFD raises up at a reference edge and dn at an fb edge. When both are high, up falls after the measured up reset width and dn after the measured dn reset width.

## Step logic

`model/rules.py` holds the spread profile, the MASH 1-1 and the step controller in the form that the logic implements, so the logic tests can compare the RTL with it cycle by cycle.

| Rule | Behaviour |
|---|---|
| Profile | value `floor(2·depth·min(n, P − n) / P)` in cycle `n` of a period `P` (825 by default), 16 fractional bits, depth 1.44 by default and clamped below 2.0 |
| Changes | enable, depth and period are taken when the triangle is back at k = 0 |
| MASH 1-1 | 16 fractional bits, output −1 to 3, both accumulators and the carry history cleared while SSC is off |
| Steps | the k held at the fb tick of a divider cycle is spent one step a tick over that tick and the next two, so every step of one k moves the same fb edge |
| Selects | the idle mux is loaded with the target phase and `odd_req` toggles, reset state p0 and p1 with even selected |

## Parameters

`LoopParams` in `model/params.py` holds one corner or sample. The model bench fits it in its own run, at the corner and, for a mismatch sample, with that sample's mismatch, and writes it as JSON in the run folder. `make model CORNER=tt` copies it to `model/corners/tt.json` once every check of the fit has passed. The files in `model/corners/` are records of such runs, generated and not to be edited, and the model bench reads none of them. The files committed now come from an earlier version of the bench, which swept all eight bands, since the logic bench's cold starts still take every band's curve from them.

| Parameter | Source |
|---|---|
| `frequency`, `vctrl` | the kept band's curve on the control grid (0.5 V, 0.6 V, the three calibration taps, 1.1 V and 1.2 V), at the corner's temperature and supply; the other bands are left out |
| `other_frequency`, `other_temp` | the kept band at the other temperature end, corners only |
| `band`, `trim_code` | the shared search rule on every band's frequency at the mid tap, and the trim rule on the kept band at the low and high taps |
| `icp_up`, `icp_down` | pump current sweep at the trim code, read at the lock voltage |
| `reset_up`, `reset_down` | PFD with aligned reference and feedback, the pump and filter as load |
| `r_ohm`, `c1_f`, `c2_f` | admittance of the filter cell from 1 kHz to 1 GHz, fitted |
| `spacing_error` | ten phases of the kept band at the lock voltage, pair i from p(i−1) to pi |
| `mux_delay` | mux and div30 through ten forward steps, one to each phase, solved for the delay of each path, less the offsets of the bench's own buffered phases at the mux inputs |
| `mux_step_error` | the largest difference between adjacent path delays, for reference |

Pump currents at another trim code are scaled by `(8 + code)` from the measured code. The ladder resistance of the calibration taps is taken at its 5 kΩ bound.

## Using the model

Build a `LoopModel` from the parameters and call `next_event()` until the run ends. Each call returns the next event with its time.

| Event | Meaning |
|---|---|
| `ref` | reference edge |
| `tick` | tick edge, with `fb` set where fb rises at the same edge |
| `reset` | the first of up and dn has fallen |
| `pulses` | the PFD has reset, with the up and dn widths and the phase error (fb minus ref) of the cycle |

| Control | Effect |
|---|---|
| `band`, `trim_code` | codes as the logic drives them |
| `cal` | `None`, `"low"`, `"mid"` or `"high"`, with vctrl pulled to that tap through the ladder and R |
| `closed` | `False` leaves the pump off |
| `set_select(se, so, odd_req)` | select state after a tick |
| `use_logic()`, `set_k(k)`, `k_sequence` | the model's own step rules, with the profile, a fixed mean k or a k a divider cycle |
| `set_vco(gain=..., hold=...)` | a gain in Hz/V about the mid tap, or a frequency held at `(1 + hold)·750 MHz` |
| `reference_phase` | a function of the reference cycle giving the edge's offset in seconds |

A cocotb bench drives the logic from the `tick` and `ref` events and passes the selects back with `set_select` before it asks for the next event.

## Comparison with a recorded run

`model.compare.compare(record, params)` runs the model from the state of a recorded phase step and returns the largest difference of phase error as a share of the step, with the model's crossover and zero. The record holds the reference edge times, the phase error of each cycle (fb minus ref), vctrl and the C1 voltage at the first edge, the k of each divider cycle, the band and the trim code. A record made by the model itself gives 0 %, and the same loop with 30 % less pump current gives about 17 %, so a loop gain that fails the bandwidth row cannot pass the 20 % agreement row.

## Bench

The `model` bench (`benches/model_bench.py`) fits the model in its own run and then reads the figures from it. Its circuits are plain decks, which a short run file in the run folder gives the corner's header, the netlist and the parameters of the run.

| Deck | Simulation | Read for |
|---|---|---|
| `benches/model_ring.sp` | ring with its bias at a list of bands and control voltages in one ngspice run, `alter` between points, 10 ns each, frequency from 4 ns on; the same deck once at the lock voltage for the ten phases | band search, kept band's curve, other temperature end, spacing errors |
| `benches/model_pump.sp` | pump with its switches held by sources, DC sweep of vctrl with up on and with dn on | `icp_up`, `icp_down` |
| `benches/model_reset.sp` | PFD with aligned edges from kit buffers, the pump and filter as load, three reference cycles | `reset_up`, `reset_down` |
| `benches/model_lpf.sp` | AC admittance of the filter cell | `r_ohm`, `c1_f`, `c2_f` |
| `benches/model_mux.sp` | mux and div30 on ten buffered phases, ten forward steps one tick apart | `mux_delay` |

A corner run makes the band search (every band at the mid tap), the kept band over the rest of the grid, then the pump, the PFD reset and the ten phases at the lock voltage of that band, and the kept band at the other temperature end. The filter and the mux run beside them. A mismatch sample makes the same runs with its own mismatch, from its own band search, but leaves out the other temperature end, since its only row reads `ssc_dj_ps`. No run reads `model/corners/`. The mux run takes its schedule from a clk_div rise 0.70 ns into the period, as at tt, and releases rstb half a period ahead of it, so the true first rise lies within half a period of the schedule and the select changes reach the mux within 0.5 ± 0.67 ns of their tick. The run fails where the first rise lies further out.

Bandwidth and peaking come from the linear loop with the fitted parameters, at the lock point of the kept band. The bench checks them against the event model with a small reference phase modulation at the peak and at the −3 dB bandwidth, and fails when the two differ by more than 0.5 dB. Spread depth is the frequency averaged over ten reference cycles, SSC on at full default depth, over 20 profile periods after 10 µs of settling. `ssc_dj_ps` is the peak-to-peak time error of the output against the ideal spread clock, sampled at every tick edge, after a second-order Butterworth high-pass at 2.1 MHz, over the same 20 periods. The modulator's sequence does not repeat from one period to the next, so fewer periods read low. `bandwidth_other_end_mhz` keeps the trim made at the corner's temperature and takes the gain of the kept band at the temperature end farthest from it: trimmed at 125 °C and run at −40 °C at ss, trimmed at −40 °C and run at 125 °C at ff, and at tt trimmed at 25 °C and run at 125 °C. At tt no temperature end is trimmed, so the tt figure does not judge the row's condition; a trim made there at either end and run at the other leaves the bandwidth outside 0.7 to 1.4 MHz (below it at 125 °C, above it at −40 °C). Mismatch in the bias moves the ring by a few percent, so a sample's search may keep another band than the corner's, and its spacing errors are scaled to 750 MHz where its ring runs more than 1 % off.

The bench runs at most two simulators at a time, the noise estimate's process among them at tt, and writes its parameters only after every check has passed. The loop bench calls the same fit, `fit(env, search=..., bands=..., jobs=...)`, with the band search of its own search run, which then stands in for the bench's search and leaves out the other temperature end.

## Results

The figures below come from the model, fitted by the `model` bench in its own run at each corner, on the extracted ring and the schematics of the other blocks, with `signoff sim signoff/isospan.toml model --corner CORNER --samples 0`, one corner at a time. The columns for C2 of 8 pF come from commit 7556926 and those for 6 pF from commit 4fcc5b8, run there by `make model CORNER=CORNER`. The CPU times are those of the whole command under `/usr/bin/time`, every process it spawns counted, with the machine at a load of about 8.

| Figure | tt, 8 pF | ss, 8 pF | ff, 8 pF | tt, 6 pF | ss, 6 pF | ff, 6 pF | Row |
|---|---|---|---|---|---|---|---|
| band, trim code | 5, 10 | 0, 20 | 7, 3 | 5, 10 | 0, 20 | 7, 3 | |
| lock voltage (V) | 0.852 | 0.933 | 0.594 | 0.8523 | 0.9331 | 0.5938 | |
| gain at lock (MHz/V) | 279.8 | 166.5 | 479.1 | 279.8 | 166.5 | 479.1 | |
| pump current (µA) | 45.05 | 55.63 | 34.53 | 45.05 | 55.63 | 34.53 | |
| `bandwidth_mhz` | 1.040 | 0.916 | 1.129 | 1.012 | 0.905 | 1.089 | 0.7 to 1.4 |
| `peaking_db` | 0.65 | 0.59 | 0.74 | 0.60 | 0.53 | 0.70 | at most 1.5 |
| `bandwidth_other_end_mhz` | 0.781 | 1.176 | not measured | 0.752 | 1.198 | not measured | 0.7 to 1.4 |
| `spread_ppm` | 4912 | 4920 | 4904 | 4908 | 4916 | 4908 | 4600 to 5000 |
| `spread_period_us` | 33.000 | 33.001 | 33.000 | 33.000 | 33.000 | 33.002 | 32.67 to 33.33 |
| `ssc_dj_ps` | 17.88 | 14.77 | 23.00 | 21.34 | 16.95 | 26.15 | at most 35 (stretch 25) |
| `jitter_ps` (estimate) | 10.78 | | | 10.39 | | | at most 15, tt only |
| CPU time (s) | 201 | 120 | 154 | 238 | 139 | 112 | |
| wall time (s) | 144 | 70 | 94 | 178 | 83 | 66 | |

At ff band 7 runs above 750 MHz over the whole window at 125 °C, so `bandwidth_other_end_mhz` is not measured there. With C2 of 8 pF the SSC jitter falls by 3.5, 2.2 and 3.2 ps at tt, ss and ff, and ff now meets the stretch row too. The filter's third pole moves from 2.5 to 1.9 MHz, below the 2.1 MHz high-pass of the jitter transfer function, so less of the modulator's shaped quantisation passes into the band that the jitter is read in. The filter fit reads C2 as 8.00, 8.98 and 7.08 pF at tt, ss and ff, which follow the kit's MIM corners. The bandwidth rises by 1 to 4 % and the peaking by 0.04 to 0.06 dB, since the larger C2 adds phase lag near crossover. At tt the gain at the lock point, 1.9 mV above the 0.85 V grid point, is the curve's local 279.8 MHz/V. The noise estimate took 85 s of the tt run's CPU time, and its integrated jitter is set by the bias path (10.2 ps of the total) with 3.1 ps from the ring stages and 1.2 ps from the filter.

The planted filter fault, C1 at a third of its size (`tests/faults/lpf_c1_third.patch`, applied to a copy of commit 7556926), raises the peaking to 1.87 dB at tt and 2.09 dB at ff, against the 1.5 dB row, so the bench still catches it.

With 6 pF, the 20 mismatch samples at tt (seeds 1 to 20) were run one after another at commit 4fcc5b8 by calling the bench with the headers that signoff writes for them, under `/usr/bin/time`, not through signoff, since `signoff sim --samples` runs them side by side. Each sample makes its own fit, and its search keeps band 2 to 6 where the nominal run keeps band 5, since mismatch in the bias moves the whole ring by up to about 8 %. Their SSC jitter lies between 21.29 and 25.33 ps (seed 6), against the 35 ps row. In those samples the ring's spacing errors reach 14.9 ps and the mux path delays differ by up to 42.0 ps between adjacent phases.

The SSC jitter by term below comes from the model over 20 profile periods at each corner, with the corner's fit and the phase set (spacing errors and mux path delays) of the sample that gives the most jitter there, by `python3 benches/model_budget.py CORNER.json --phases SAMPLE.json ...`. Profile is the linear loop's tracking of the ideal spread clock, quantisation the rest of the run with ideal phases, and mismatch what the phase set adds to that run, each peak to peak after the jitter transfer function. The terms are added linearly in the sum, which therefore lies above the run with the phase set.

With C2 of 8 pF the corner fits are those of the runs above at commit 7556926, and the phase sets those of tt samples 1 to 9 of the same commit (`signoff sim signoff/isospan.toml model --corner tt --samples 9 -j 1`, one sample at a time, 1151 CPU seconds and 11.8 minutes of wall time with the nominal run). The phase sets come from the runs of the ring and the mux, which hold no filter, and the samples that set the worst case with 6 pF (2, 6 and 9) are among them. Samples 10 to 20 were not run with 8 pF. Those nine samples gave `ssc_dj_ps` of 18.44 to 20.57 ps at tt (sample 5).

| Corner | Phase set | Profile (ps) | Quantisation (ps) | Phase mismatch (ps) | Sum (ps) | Ideal phases (ps) | With the phase set (ps) |
|---|---|---|---|---|---|---|---|
| tt | sample 7 | 4.88 | 17.52 | 6.16 | 28.56 | 17.76 | 20.59 |
| ss | sample 9 | 5.24 | 12.82 | 6.01 | 24.07 | 14.62 | 16.04 |
| ff | sample 5 | 4.53 | 22.15 | 9.28 | 35.96 | 22.84 | 25.84 |

At ff the worst phase set now leaves 9.2 ps to the 35 ps row, more than the 5 ps margin asked of it. The phase set of sample 2, the worst at ff with 6 pF, gives 24.15 ps there. The quantisation term falls by 3.2 to 3.9 ps at every corner, since the third pole at 1.9 MHz passes less of the shaped steps into the band above the 2.1 MHz high-pass. The terms added linearly still exceed the row at ff, but they are a bound, not a run.

With C2 of 6 pF, at commit 4fcc5b8, the fits of the corner runs and the phase sets of all 20 tt samples gave the table below. At ff the worst phase set left 4.3 ps to the row, less than the 5 ps margin (see the failure note on the SSC jitter margin at ff).

| Corner | Phase set | Profile (ps) | Quantisation (ps) | Phase mismatch (ps) | Sum (ps) | Ideal phases (ps) | With the phase set (ps) |
|---|---|---|---|---|---|---|---|
| tt | sample 6 | 4.68 | 20.87 | 10.82 | 36.37 | 21.24 | 24.67 |
| ss | sample 9 | 5.04 | 16.05 | 7.21 | 28.29 | 16.77 | 19.24 |
| ff | sample 2 | 4.36 | 26.01 | 11.15 | 41.52 | 25.98 | 30.70 |

With 6 pF the three corner runs took 489 CPU seconds together, the noise estimate's 103 s among them, and the 20 samples 1831 CPU seconds, 78 to 105 s each (91.5 s on average, 42 to 62 s of wall time). The bench's whole share of a sign-off run thus comes to 38.7 CPU minutes against its 40, with the machine at a load of 5 to 8. In a sample about 44 s go to the mux run, 11 s to the band search, 7 s to the kept band's curve, about 12 s to the pump and PFD runs, 6 s to the ten phases and 9 s to the bench's own Python, of which the 20-period spread run takes about 5 s. The mux run sets the cost, since its ten steps need ten ticks of simulated time.

To fit the model at a corner and see its phase step, run:

    make model CORNER=ss

The phase step is compared with the ten transistor cycles of the loop bench where its records lie in `build/` for that corner, and `RECORD=run.json` names another record. Without one, the target says that no transistor run was made and prints the model's own step response. Where the fit fails, the target stops and leaves `model/corners/CORNER.json` as it was, which `tests/test_make_model.py` shows on a copy patched with `tests/cases/planted_model_fit_fails.patch`. It judges the fit by the parameters that the bench writes after its checks, not by the status of `signoff sim`, which also fails at ss and ff on the jitter row that only tt prints.
