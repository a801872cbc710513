# Loop model

The loop model in `model/` steps the charge-pump loop from one edge to the next. It holds the filter state, the VCO phase, the PFD state and the select state, and it moves them exactly between events. Its parameters are fitted by block simulations at the corner and sample being judged, so the bandwidth, peaking, spread and SSC jitter rows are read from the model of the circuits as simulated.

## Equations

The pump current is constant between two events: `I = Iup·up − Idn·dn`, with the measured up and down currents at the trim code. The filter is C2 on vctrl and R in series with C1. With the total charge `q = C1·vC1 + C2·vctrl` and the voltage across R `u = vctrl − vC1`,

    dq/dt = I
    du/dt = I/C2 − u/τ,   τ = R·C1·C2 / (C1 + C2)

so over an interval `t` the model sets `q += I·t` and `u = u∞ + (u − u∞)·exp(−t/τ)` with `u∞ = I·τ/C2`. While the gain trim forces a tap, vctrl is tied to the tap through the ladder resistance and the pump is off, and the same two states are moved with the exact solution of that second-order system.

The VCO phase θ (in VCO cycles) follows the band's measured curve, `dθ/dt = f(vctrl, band)`, a table on the control grid that is linear between points. Over an interval the model integrates vctrl in closed form and applies the local slope of the table, so no time step is involved.

Phase `pi` rises at `θ = m + i/10 + ei`, where `ei` accumulates the measured spacing errors of the ring. The odd phases are delayed by half the measured mux step error and the even phases advanced by half, so each parity change of the 2:1 mux carries the measured step error. Every tenth `clk_div` edge is a tick, and every third tick is an fb edge. A select change at a tick moves the following `clk_div` edges, as the mux does once `strobe` has captured `odd_req`.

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
| `mux_step_error` | mux and div30 through four forward and four backward steps |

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

The `model` bench runs every block simulation above at the corner and then the model. Bandwidth and peaking come from the linear loop with the fitted parameters, at the lock point of the chosen band. The bench checks them against the event model with a small reference phase modulation at the peak and at the −3 dB bandwidth, and fails when the two differ by more than 0.5 dB. Spread depth is the frequency averaged over ten reference cycles, SSC on at full default depth, over two profile periods after 10 µs of settling. `ssc_dj_ps` is the peak-to-peak time error of the output against the ideal spread clock, after a second-order Butterworth high-pass at 2.1 MHz, over the same two periods. `bandwidth_other_end_mhz` keeps the trim made at the corner's temperature and takes the gain of the chosen band at the other temperature end. A mismatch sample simulates again only the phase spacing and the mux step, and takes the rest from `model/corners/`.

To fit the model at a corner and see its phase step, run:

    make model CORNER=ss

Add `RECORD=run.json` to compare the model with a recorded transistor run.
