# Loop model

The loop model in `model/` steps the charge-pump loop from one edge to the next. It holds the filter state, the VCO phase, the PFD state and the select state, and it moves them exactly between events. Its parameters are fitted by block simulations at the corner and sample being judged, so the bandwidth, peaking, spread and SSC jitter rows are read from the model of the circuits as simulated.

## Equations

The pump current is constant between two events: `I = Iup·up − Idn·dn`, with the measured up and down currents at the trim code. The filter is C2 on vctrl and R in series with C1. With the total charge `q = C1·vC1 + C2·vctrl` and the voltage across R `u = vctrl − vC1`,

    dq/dt = I
    du/dt = I/C2 − u/τ,   τ = R·C1·C2 / (C1 + C2)

so over an interval `t` the model sets `q += I·t` and `u = u∞ + (u − u∞)·exp(−t/τ)` with `u∞ = I·τ/C2`. While the gain trim forces a tap, vctrl is tied to the tap through the ladder resistance and the pump is off, and the same two states are moved with the exact solution of that second-order system.

The VCO phase θ (in VCO cycles) follows the band's measured curve, `dθ/dt = f(vctrl, band)`, a table on the control grid that is linear between points. Over an interval the model integrates vctrl in closed form and applies the local slope of the table, so no time step is involved.

Phase `pi` reaches `clk_div` at `θ = m + i/10 + ei + di·f`, where `ei` accumulates the measured spacing errors of the ring and `di` is the measured delay of that phase's path through the mux. A step from `pa` to `pb` therefore carries the measured step error `db − da`. Every tenth `clk_div` edge is a tick, and every third tick is an fb edge. A select change at a tick moves the following `clk_div` edges, as the mux does once `strobe` has captured `odd_req`.

The PFD raises up at a reference edge and dn at an fb edge. When both are high, up falls after the measured up reset width and dn after the measured dn reset width.

## Step logic

`model/rules.py` holds the spread profile, the MASH 1-1 and the step controller in the form that the logic implements, so the logic tests can compare the RTL with it cycle by cycle.

| Rule | Behaviour |
|---|---|
| Profile | value `floor(2·depth·min(n, P − n) / P)` in cycle `n` of a period `P` (825 by default), 16 fractional bits, depth 1.44 by default and clamped below 2.0 |
| Changes | enable, depth and period are taken when the triangle is back at k = 0 |
| MASH 1-1 | 16 fractional bits, output −1 to 3, both accumulators and the carry history cleared while SSC is off |
| Steps | the k held at the third tick of a divider cycle is spent one step a tick over that tick and the next two |
| Selects | the idle mux is loaded with the target phase and `odd_req` toggles, reset state p0 and p1 with even selected |

## Parameters

`LoopParams` in `model/params.py` holds one corner or sample. The model bench writes it as JSON in the run folder, and `make model CORNER=tt` copies it to `model/corners/tt.json`. The files in `model/corners/` are generated and must not be edited.

| Parameter | Source |
|---|---|
| `frequency`, `vctrl` | ring at eight bands on the control grid, at the corner's temperature and supply |
| `other_frequency`, `other_temp` | the chosen band at the other temperature end |
| `band`, `trim_code` | the shared search and trim rule on those curves |
| `icp_up`, `icp_down` | pump current sweep at the trim code, read at the lock voltage |
| `reset_up`, `reset_down` | PFD with aligned reference and feedback, the pump as load |
| `r_ohm`, `c1_f`, `c2_f` | admittance of the filter cell from 1 kHz to 1 GHz, fitted |
| `spacing_error` | ten phases of the chosen band at the lock voltage, pair i from p(i−1) to pi |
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

The `model` bench (`benches/model_bench.py`) runs every block simulation above at the corner and then the model. Bandwidth and peaking come from the linear loop with the fitted parameters, at the lock point of the chosen band. The bench checks them against the event model with a small reference phase modulation at the peak and at the −3 dB bandwidth, and fails when the two differ by more than 0.5 dB. Spread depth is the frequency averaged over ten reference cycles, SSC on at full default depth, over two profile periods after 10 µs of settling. `ssc_dj_ps` is the peak-to-peak time error of the output against the ideal spread clock, after a second-order Butterworth high-pass at 2.1 MHz, over the same two periods. `bandwidth_other_end_mhz` keeps the trim made at the corner's temperature and takes the gain of the chosen band at the other temperature end. A mismatch sample simulates again only the phase spacing and the mux path delays, and takes the rest from `model/corners/`. Mismatch in the bias moves the ring by a few percent at the fixed control voltage, so the spacing errors of a sample are scaled to 750 MHz.

The bench runs its simulations side by side, at most three at a time. The eight bands are swept in three runs (bands 0 to 2, 3 to 5, and 6 and 7), and the filter sweep and the mux run start with them. Once the search has kept a band, the pump decks, the kept band at the other temperature end and the ten-phase run follow. At tt the noise estimate starts in a process of its own as soon as the pump and filter are known, and the mux run and the model's figures go on beside it. The loop bench calls the same fit with the band search of its own search run, one simulation at a time (see the loop bench's page). At tt the bench took 4.1 wall minutes for 8.4 CPU minutes under `signoff sim` with the machine at a load of about 6, against 12.9 wall minutes in the whole run of 4fc72ea, and at ss 3.7 wall minutes for 6.3 CPU minutes against 8.9. Every figure came out as in that run (bandwidth 1.0462 MHz, peaking 0.5856 dB, spread 4905.7 ppm, period 32.998 µs, `ssc_dj_ps` 27.67 and `jitter_ps` 18.94 at tt, and the same six figures at ss). A mismatch sample still makes its two runs one after the other, since the mux run sets its length.

## Results

The figures below come from the model, fitted by the `model` bench at each corner on the schematics of every block, in the whole `.ci/run` of commit a0ae80b.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| band, trim code | 3, 8 | 0, 14 | 7, 3 | |
| gain at lock (MHz/V) | 311.6 | 226.9 | 423.5 | |
| `bandwidth_mhz` | 1.001 | 0.974 | 0.951 | 0.7 to 1.4 |
| `peaking_db` | 0.60 | 0.51 | 0.77 | at most 1.5 |
| `bandwidth_other_end_mhz` | 0.838 | 1.102 | 0.654 | 0.7 to 1.4 |
| `spread_ppm` | 4904 | 4902 | 4899 | 4600 to 5000 |
| `spread_period_us` | 32.999 | 33.004 | 32.971 | 32.67 to 33.33 |
| `ssc_dj_ps` | 26.5 | 22.0 | 28.6 | at most 35 (stretch 25) |
| `jitter_ps` (estimate) | 13.07 | | | at most 15, tt only |
| CPU time (s) | 598 | 436 | 505 | |

At ff the bandwidth with the oscillator at 125 °C misses its row, because the gain of band 7 falls from 423.5 to 295.9 MHz/V from −40 to 125 °C. The integrated jitter is set by the flicker noise of the bias path (12.5 ps of the total), and the ring stages give 3.6 ps. At tt the noise estimate takes 156 s of simulator CPU. In the same run the 20 mismatch samples at tt gave SSC jitter between 25.6 and 29.1 ps.

In an earlier round, on the ring before its rework, twenty mismatch samples at tt (seeds 1 to 20) were run one after another by calling the bench with the same headers that signoff writes for a sample, not through signoff itself. Their SSC jitter lies between 26.3 and 30.1 ps, the worst phase set giving 30.1 ps against the 35 ps row, and each took at most 173 CPU seconds. In those samples the ring's spacing errors reach 6.3 ps and the mux path delays differ by up to 41 ps between adjacent phases. Most of the bench's raw step error under mismatch came from the kit buffers that make its phases, which is why their offsets are taken out.

The spread depth lies about 100 ppm above the 4800 ppm of the profile, because the modulator's ripple is not removed by the ten-cycle average. The SSC jitter is almost all quantisation of the modulator through the loop, and it falls as the bandwidth falls.

To fit the model at a corner and see its phase step, run:

    make model CORNER=ss

The phase step is compared with the ten transistor cycles of the loop bench where its records lie in `build/` for that corner, and `RECORD=run.json` names another record. Without one, the target says that no transistor run was made and prints the model's own step response.
