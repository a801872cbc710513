# Ring supply regulator

`ring_reg` (`cells/ring_reg.spice`) makes two supplies from vdd. vring, at 1.5 V, is meant to carry the ring's stages, reference diodes and phase buffers, so that the ring's frequency no longer follows vdd. vtop, at 1.2 V, is meant to carry the bias cell's ladder, so that the calibration taps, vref and the pump current follow the same reference as the ring. Both are gains of one reference, the bias cell's nbias, through a slow filter. In this release the ring in `cells/` still runs from vdd and the ladder still hangs from vdd, the IP does not hold the regulator yet, and only the reg bench puts today's drawn ring on vring, as the regulator's load. The ladder on vtop was built and run, and not kept in this round (see the failure note on the ladder on vtop and the loop's correction count).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| nbias | input | gate of the bias cell's reference device, about 0.79 V, a gate load only (the follower's input and the amplifiers' tails) |
| vring | output | 1.5 V for the ring, up to about 7 mA |
| vtop | output | 1.2 V for the bias ladder, about 140 µA once the ladder hangs from it; unloaded in this release but for its own 60 µA divider |

`ring_reg_loop` is the same circuit with the vring loop's sense input brought out (ports `vdd vss nbias vring sense vtop`). `ring_reg` ties sense to vring. Only a bench uses `ring_reg_loop`, to open the loop for its loop gain.

## Design

### Reference and filter

nbias comes from the bias cell's beta multiplier, which holds it within about 1 % of 0.787 V over the sign-off corners, where the resistors move with the transistors, and from −40 to 125 °C. It moves by 3 to 6 mV from 1.71 to 1.89 V, through the drain conductance of the core's devices, and that sets vring's DC rejection. Where the resistors move against the transistors, nbias and vring move by several percent (see the crossings below). A cascoded core that held nbias within 1 mV was tried and not kept, because it changed nbias's swing over temperature, which today's ring's offset is tuned to (see the failure note on the ring's pushing through the regulator).

A follower (`xab`, the amplifier below with a one-unit tail and L = 4 in its pair and mirror, 0.25 pF on its output) copies nbias to `rcopy`, and the filter charges from that copy. The bias cell therefore starts as fast as it did without the regulator, since the filter's charging current no longer comes out of nbias (see the failure note on the bias start and the regulator's filter). The follower's offset, about 2 to 4 mV, moves by under 1 mV over the supply range.

The filter is two res_xhigh_po strips of about 2 MΩ each and 12.5 pF of MIM in ten tiles to the node `ref`, a pole near 3 kHz that removes the flicker noise of the bias and the follower. Only gates hang on `ref`, so the filter drops no DC voltage. The filter also sets the start-up, since vring follows `ref` with a time constant of about 50 µs.

### vring loop

| Device | Size | Why |
|---|---|---|
| xpass | pfet_01v8_lvt, 100 units of W = 10, L = 0.35 (1000 µm) | carries the ring's current with the gate drive the amplifier leaves at 1.71 V |
| xcc | 4 pF MIM from the gate to vring | Miller capacitor, splits the gate's pole from vring's, 2.4 to 6.7 MHz of crossover over the sign-off corners |
| xco | 10 pF MIM on vring | holds the ring's charge between the loop's corrections |
| xrd1, xrd2 | res_high_po_1p41, L = 42 and 46.5, 20 kΩ in all | put 0.524 of vring on `fb`, and keep their own noise near 9 nV/√Hz there |
| xpu | pfet_01v8, W = 0.42, L = 10, gate at vss | holds the pass device off while the amplifier has no input, under 0.5 µA |

The error amplifier (`ring_reg_amp`) is a low-threshold nmos pair (two units of W = 20, L = 2 a side, near weak inversion for its transconductance and with 80 µm² of gate a side for low flicker) on a 40 µA tail of four copies of the bias cell's reference device, with a low-threshold pmos mirror load (two units of W = 16, L = 2 a side). The pair sits at about 0.79 V, so its low threshold leaves the tail in saturation, and the mirror keeps the output a fixed drive below vdd, so the pass device's gate follows the supply.

### vtop loop

The vtop loop is the same amplifier with a pass device of four units of W = 8, L = 0.5 (pfet_01v8_lvt), a 2 pF Miller capacitor, 2 pF on vtop that holds it while a tap change loads the ladder, and res_high_po_1p41 strips of L = 30.5 and 58 (20 kΩ, 60 µA) that put 0.655 of vtop on its sense node. That divider is also the loop's least load: with a 10 µA divider and no ladder, the pass device's output pole fell below the crossover and vtop oscillated between 0.9 and 1.55 V (see the failure note on the unloaded vtop loop).

## The reg bench

The bench (`benches/reg.sp`, `benches/reg_start.sp` and `benches/reg.py`) measures the schematic regulator with today's drawn ring, extracted with its fingers joined (`make ring`), on vring as its load. You run it with `signoff sim signoff/isospan.toml reg --corner tt -j 2`, and each run leaves its run files (`reg_run.sp` with the commands in `reg_run.cmd`, and `start_1us.sp`, `start_100us.sp`) in its folder under `build/signoff/isospan.sim.reg/spec/reg/`, so you can rerun any point by hand.

### Circuit

One supply source feeds the regulator and the bias cell, with zero-volt sources that measure the regulator's supply current and the currents it passes out on vring and vtop. The bias cell's ladder hangs from vdd as in the IP of this release, so vtop carries only its probe. The regulator is `ring_reg_loop` with five sine sources in series between vring and sense, all at zero except in the loop-gain runs, so in every other run the block is `ring_reg` itself. The ring sits on vring with 30 fF on each phase, vctrl through 100 Ω, and the band bits from the logic's supply through 1 kΩ. An `.ic` line seeds a travelling edge on the ring's nodes, since the noiseless transient would otherwise sit at the ring's metastable point. Each run starts from its own DC operating point, with the ring at rest, so vring dips by about 30 mV when the ring starts and the bench waits for it to settle.

The start-up deck has the same supply, bias cell and regulator (`ring_reg`), and a resistor in place of the ring that draws the ring's mean current at its operating point, measured in the same bench run. The resistor is a stand-in for the ring's current only, because the start-up run lasts 720 µs and the oscillating ring can't be simulated that long. The start with the ring itself is not covered here.

### Operating point

The bench finds the band whose frequency at the mid tap (0.85 V) lies closest to 750 MHz, by the ring bench's bisection over 60 ns runs, and runs any decision within 15 MHz again settled. It then finds the vctrl from 0.5 to 1.2 V that gives 750 MHz in that band by the secant on 60 ns runs, and corrects it on settled runs (400 ns) at the corner's supply, or keeps the end of the window nearest 750 MHz. It prints the band, vctrl and frequency.

### Figures

| Figure | Row | How it is measured |
|---|---|---|
| `rejection_db` | `reg_rejection_db`, at least 20 dB | Two settled runs at the operating point, at 1.71 and 1.89 V, each from its own DC operating point, so that the reference filter holds nbias's value at that supply. vring is averaged over the last 24 whole ring periods, and the 24 before must agree within 60 µV. The figure is 20 log10(0.18 V / change of vring). |
| `ring_pushing_mhz_per_v` | `reg_ring_pushing_mhz_per_v`, −50 to 50 MHz/V | (f(1.89) − f(1.71)) / 0.18 V from the same two runs, the frequency over the last 24 periods. |
| `power_mw` | `reg_power_mw`, at most 0.5 mW at tt | vdd times the regulator's supply current less the currents on vring and vtop, over the last 24 periods of the settled run at the corner's supply. |
| `phase_margin_deg` | `reg_phase_margin_deg`, at least 45 degrees | Voltage injection at sense (Middlebrook): tones of 2 mV at 1.5, 3, 4.5, 7.5 and 12 MHz in one run, and the loop gain −v(vring)/v(sense) read at each by a single-bin DFT over 667 ns after 300 ns of settling. The divider's 20 kΩ input lies far above vring's output impedance, which the method needs. The crossover is found by interpolating log \|T\| and the phase linearly in log f between the two tones around it, and a run whose tones do not bracket exactly one crossover fails. The ring runs at its lightest and its heaviest current of the window's four corners (bands 0 and 7 at 0.5 and 1.2 V), and the smaller margin is the figure. Both are printed. |
| `headroom_mv` | `reg_headroom_mv`, at least 50 mV at ss at both temperature ends | The ring at its heaviest point of the four. A DC sweep of the start-up deck from 1.71 to 1.40 V, its resistor drawing the ring's current at 1.71 V, predicts the supply at which vring falls 1 % below its settled value at 1.71 V. Settled ring runs 5 mV either side of that supply, stepped out by 10 mV until they bracket the fall, give the figure, 1.71 V less the supply found by linear interpolation between them. Each run starts from its own DC operating point, so the reference filter sits at nbias's value at that supply, the slow limit of a falling supply. A run may still rise by up to 1 mV between its last two spans near the fall, which reads the headroom short. |
| `start_us` | `reg_start_us`, at most 640 µs | Resistor load, vdd ramped from 0 V in 1 µs and in 100 µs, 720 µs each. The final value is vring's mean over the last 20 µs, and the 20 µs before must agree within 0.1 %. The figure is the longer of the two times from the start of the ramp until vring stays within 1 % of its final value. A run whose loop ends with its sense node `fb` more than 2 % from `ref` has not started, and counts as 720 µs. |

When the first search run finds `fb` more than 2 % from `ref`, a settled run at the same point decides, since vring dips by a few percent for some tens of nanoseconds when the ring starts. If `fb` still lies more than 2 % from `ref` there, the loop does not regulate. The bench then prints that, measures no figure of the ring, and runs only the start-up with the ring's current from that run, so a broken regulator costs some 10 CPU seconds a corner. The planted fault `tests/faults/reg_amp_inputs_swapped.patch`, which swaps the inputs of the vring loop's amplifier, is caught this way by `reg_start_us`, which reads 720 µs. vring's own value follows `ref`, and so nbias, which moves with the resistor corner, so the bench prints vring and no row judges it (see the crossings below).

## Results

The figures below are from the schematic regulator and bias cell with today's ring, drawn and extracted with its fingers joined (`make ring`), as vring's load, and with the bias ladder on vdd, so vtop carries only its own divider. They come from the reg bench in the whole `.ci/run` of commit 49477e9, whose figures equal those of the run of 0e8f0aa before it. The CPU time is the simulator's, as the bench prints it.

| Corner | Operating point | vring (V) | Rejection (dB) | Pushing (MHz/V) | Phase margin, lightest and heaviest (degrees) | Headroom (mV) | Start, longer ramp (µs) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 °C | band 0 at 1.2 V, 724.5 MHz | 1.4953 | 26.57 | +63.46 | 82.8 at 4.36 MHz, 84.1 at 3.94 MHz | not run | 333.8 | 0.3793 |
| ss, 1.71 V, 125 °C | band 0 at 1.2 V, 639.3 MHz | 1.4902 | 24.99 | +53.95 | 86.3 at 2.51 MHz, 86.9 at 2.02 MHz | 132.9 | 406.3 | 0.3241 |
| ss, 1.71 V, −40 °C | band 0 at 1.2 V, 588.6 MHz | 1.5073 | 29.95 | +48.54 | 85.6 at 3.10 MHz, 86.6 at 2.77 MHz | 159.6 | 420.5 | 0.2959 |
| ff, 1.89 V, −40 °C | band 2 at 0.867 V, 750.1 MHz | 1.4985 | 27.81 | +71.92 | 81.3 at 5.96 MHz, 82.3 at 5.61 MHz | not run | 268.3 | 0.4487 |

| Row | Limit | Worst | Where |
|---|---|---|---|
| `reg_rejection_db` | at least 20 dB | 24.99 dB | ss, 125 °C |
| `reg_headroom_mv` | at least 50 mV | 132.9 mV | ss, 125 °C |
| `reg_phase_margin_deg` | at least 45 degrees | 81.3 degrees | ff, lightest ring |
| `reg_start_us` | at most 640 µs | 420.5 µs | ss, −40 °C, 100 µs ramp |
| `reg_ring_pushing_mhz_per_v` | −50 to 50 MHz/V | +71.92 MHz/V, missed | ff, and +63.46 at tt, +53.95 at ss and 125 °C |
| `reg_power_mw` | at most 0.5 mW at tt | 0.3793 mW | tt |

At every corner the lightest ring of the window's four corners was band 7 at 0.5 V (3.59 to 5.03 mA) and the heaviest band 0 at 1.2 V (5.09 to 6.90 mA). Today's ring on vring reaches 750 MHz only at ff, so at tt and ss the operating point is the top of the window, and the pushing there is that of band 0 at 1.2 V (see the failure note on the ring's speed on vring). The pushing misses its row at tt, ss and 125 °C, and ff, and stands in `signoff/pending`. Today's ring takes its offset current from nbias, which the bias cell's beta multiplier moves by 3 to 6 mV from 1.71 to 1.89 V, and the same movement, through the follower, sets the DC rejection (see the failure note on the ring's pushing through the regulator). The planted fault, the vring amplifier's inputs swapped, is caught by `reg_start_us` at every corner (720 µs, vring left at 0.23 or 1.77 V).

The 100 µs ramp sets the start-up at every corner. vring follows the reference filter's time constant of about 50 µs, so it comes within 1 % some 170 to 320 µs after the ramp ends, within the sequencer's 640 µs bias wait.

### Noise

The noise bench counts the regulator as a source of the jitter estimate (see the noise page). At tt on the extracted ring, `make noise` at commit 30151ea gives 1.88 ps of the 10.90 ps total, inside the 4 ps that the plan gives the regulator. vring carries 32.5 nV/√Hz at 1 MHz, most of it from the vring amplifier's input pair and the feedback divider, and the ring moves by 154.8 MHz/V against its supply. These are model estimates with a resistor standing in for the ring's mean current on vring.

### Crossings

The reg bench was also run at the four crossings of the corner crossings page, on the cells and bench of commit 49477e9, from a scratch configuration outside the repository. That page gives the figures, command and CPU times. Where the resistors move against the transistors, nbias and so vring move with them, to 1.617 V at ss_rc_low and 1.433 V at ff_rc_high, and no row judges vring's value. At ss_rc_low the rejection misses (18.30 dB), the pushing reaches +109.5 MHz/V, and the crossover lies below the lowest tone (a loop gain of 0.589 at 1.5 MHz), so the run fails without a phase margin, headroom or start-up figure. The pushing also misses at ff_hot_low (+85.0 MHz/V) and ff_rc_high (+52.3 MHz/V), and the rejection at ff_hot_low lies 0.89 dB above its row.

### What was not run

The bench covers the schematic regulator only, with no layout of it. The start with the oscillating ring, rather than the resistor, belongs to the start-up bench, which is not built yet. Mismatch samples of the regulator were not run.
