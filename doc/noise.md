# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the integrated jitter of isospan is a model estimate. It is built from simulated sensitivities and device noise, and every figure it prints says so. The jitter of a noiseless transient is never reported as random jitter.

The estimate splits the noise into six sources, simulates each at the loop's operating point, and combines them in the continuous-time loop of `model/linear.py`. The result is the rms jitter from 10 kHz to 12.5 MHz with SSC off, in all and by source, which the specification holds to 15 ps at typical.

## Running it

`make noise` runs the bench `noise` at tt through `signoff sim` and copies its plot to `doc/plots/phase_noise_tt.png`. Pass `CORNER=ss` for another corner. The bench finds its own operating point first (band search, the 750 MHz point, the shared trim rule, Icp at the chosen code and the PFD reset width), which costs about 2 CPU minutes on top of the estimate.

The model bench calls the estimate directly, with the operating point it has already measured:

```python
import noise
figures = noise.estimate(env, op, loop={"r_ohm": r, "c1_f": c1, "c2_f": c2}, plot_path=png)
```

`env` is the dictionary of `benches/pump.py` (`environment()`), and `op` holds the keys below. `loop` is optional and defaults to the planned filter.

| Key of `op` | Unit | Meaning |
|---|---|---|
| `band` | | Setting of the ring as `ringsim.bench_lines` takes it |
| `vctrl` | V | Control voltage of the 750 MHz point |
| `kvco` | Hz/V | Oscillator gain at that point |
| `code` | | Pump trim code |
| `icp` | A | Pump current at that code and vctrl |
| `reset_s` | s | PFD reset pulse, which sets the pump's on time in lock |

The estimate takes about 80 CPU seconds at tt on the extracted ring and runs one ngspice process at a time. The regulator's runs add about 12 of those seconds, almost all in the three transients of the ring's supply steps.

## Sources

| Source | How it is simulated | Where it enters the loop |
|---|---|---|
| `stages` | Impulse sensitivity function of the stage nodes from charge kicks, and the stage devices' noise at 32 bias points of the cycle | VCO frequency noise, high-passed by 1/(1 + G) |
| `bias` | `.noise` of the bias and V-to-I path at the ring's operating point, read at a weighted sum of the starving gate voltages | VCO frequency noise, high-passed by 1/(1 + G) |
| `regulator` | `.noise` of vring from the bias cell and the regulator, with the ring's supply current and decoupling as its load, times the ring's measured frequency slope against its supply | VCO frequency noise, high-passed by 1/(1 + G) |
| `pump` | `.noise` of the pump output current at the trim code with both sources on, weighted by the reset pulse's duty | Open-circuit noise at vctrl through the filter impedance, then as the VCO |
| `filter` | `.noise` of the filter cell alone at vctrl | Open-circuit noise at vctrl, then as the VCO |
| `reference` | `.noise` of the kit buffer (`sky130_fd_sc_hd__buf_2`) at its trip point, loaded by the PFD and fed through 50 Ω | Reference phase noise, low-passed by N G/(1 + G) |

The sources are taken as uncorrelated, so their powers add.

### Ring stages

One transient places 30 kicks of 1 fC (about 1 % of a node's swing charge) on the ten stage nodes, one kick every two periods, at phases spread over each node's own cycle. A second run without kicks, with the same breakpoints, is the reference. The shift of every buffered phase edge after each kick, divided by the charge, gives the impulse sensitivity function in seconds per coulomb. The ten nodes are alike by construction, so every kick is one sample of the same function at the node's own phase. The node names are read from the ring netlist: the stages are the `ring_stage` instances and a node's phase is the phase buffer it drives.

An extracted ring is one flat cell whose inner nets are named after their schematic instance (`xs0_hpa`, `xkt0_s0`, `xp0_mid`), so the bench reads the same structure from the nets. A stage holds every device whose drain or source lies on its own nets or on its two outputs, a device whose drain or source lies on a path net (`sum`, `src`, `nbf`, `ng`, `pg`, and the net between the two filter resistors, which LVS merges in series and so leaves without a schematic name) belongs to the bias path, so the starving devices stay in the stages, and a node's phase comes from the buffer that joins it to a `p` output through its `mid` net. Stage 0's devices and the capacitors on its nets are carved into a cell of their own for the fixture, with any capacitor to a net outside the stage taken to ground. The bench fails on a net without a schematic name, an element other than a kit device or a capacitor, or stages, banks or buffers that differ from one another, which is how a missing device shows.

The stage devices' noise is cyclostationary. A copy of one stage is held at 32 points of the quiet run's cycle (every port at its simulated voltage), and `.noise` gives the current noise into each output at each point. The switch and its starving device sit in series in that copy, so the starving device's noise reaches the output only while its switch conducts. White noise enters through the mean square of the ISF times the density at each point. Flicker is slow against the cycle, so each device's flicker enters through the square of the mean of the ISF weighted by that device's flicker amplitude at each point. The devices are independent, so a pull-up and a pull-down device that conduct on opposite edges never cancel. The bench prints the flicker corner and the jitter of each stage device summed over the five stages.

### Bias and V-to-I path

Only the starving gates (the nets on the stages' `pstarve` and `nstarve` ports) set the frequency. Each net of the path gets a small DC current step worth 5 mV at its node, and a short transient measures the frequency with the step. The gains of the starving gates, each with the others held, are fitted to all steps at once. The bench prints the largest misfit of that fit, which checks that only the gates set the frequency.

`.noise` then reads the sum of the gate gains times the gate voltages, which is the frequency noise in Hz/√Hz. Every device's noise is referred once to that sum, so a reference that feeds both the pmos and the nmos mirrors counts as correlated, and an upstream device is not counted again at every node of a chain. The bench also prints each node's own sensitivity, its noise at 1 MHz and the jitter it would give if counted alone. The sum of those would count the upstream devices several times over, so it is shown only for diagnosis.

### Regulator

The regulator `ring_reg` holds vring, from which the ring's stages, reference diodes and phase buffers are to run. Its noise moves the ring's frequency through the ring's supply, so the bench measures two things at the operating point and multiplies them.

The first is the ring's frequency slope against its supply port. Three short transients of the ring bench deck (`benches/ring.sp`) run at the band and vctrl of the operating point, with the ring's supply at the corner's value and 20 mV above and below it, while the bias cell and the regulator stay on their own supply. The slope is the frequency difference of the pair over 40 mV, so the supply's curvature drops out. These runs take 100 time steps a period, twice the ring bench's, because at 50 the frequency of a single run moves by up to 0.3 MHz with the step size. The run at the corner's supply also gives the ring's mean supply current over its whole periods.

The second is the noise of vring. An oscillating ring has no `.noise` operating point, so the deck `benches/noise_reg.sp` holds the bias cell and the regulator with a stand-in for the ring. The stand-in is a noiseless resistor that carries the ring's measured supply current at vring, set from vring in two operating-point passes, and the ring's own capacitors from its supply port to ground, which the bench copies from the ring cell of the netlist. Every device of the bias cell and the regulator counts, flicker included, and the bench fails if their shares do not add up to the spectrum of vring within 1 %. A run file sets the supply, the resistor and the capacitors and holds the analysis, so you can rerun the deck by hand.

The frequency noise is the square of the slope times the spectrum of vring. The bench prints the eight largest devices, each with its noise at 1 MHz, its share of the power there and the jitter it would give alone.

### Pump, filter and reference

In lock, both pump sources are on for one reset pulse each reference cycle. The white part of the pump's output noise is weighted by the duty, and the flicker part, which is slow against the cycle, by the duty squared. The filter's noise is its own open-circuit noise at vctrl, held by a noiseless 1 GΩ.

Slow noise at the reference buffer's input moves its trip point, so it moves the edge by the noise voltage over the input slew. White noise is sampled once a cycle over an aperture of about one input edge (100 ps) and aliases flat into 0 to 12.5 MHz. This part is an upper estimate and is well below the others.

## Results

Every figure below is a model estimate at tt, made by `make noise` (bench `noise`, `signoff sim` at tt) or, for the second ring, by the same estimate inside the model bench at tt, on four versions of the schematic ring in `cells/`, and for the drawn ring by `make noise CORNER=tt` at commit f4beab3 on the extracted ring of the present layout (the references at three quarters of their units, the steeper V-to-I). The first is the ring of the first loop, whose offset mirrors the beta multiplier's nbias directly. The second takes its offsets from nbias through a 4 MΩ and 20 pF filter near 2 kHz. The third is the second with every device of the bias and V-to-I path built from eight whole units at eight times the current (sixteen in the nmos reference), with its wire loads from the floorplan sketch of the ring page. The fourth, called the schematic ring below, is the third with both references at twice their current and density (xmnd and xmpn at 32 units, xmnp and xmpd at 16) and the offset mirror `xmmir` built from 62 narrow units at L = 4. It was the ring in `cells/` until the drawn ring was resized. The drawn ring (references at 24 and 12 units, starving devices 1.736 times as wide, degeneration of 34.4 µm, extracted) gives 10.35 ps at band 5 and 0.852 V (281 MHz/V, trim code 10). Its bias path falls from 12.52 to 9.81 ps although the smaller references raise their own flicker by about 1.2 dB; the sensitivities of the two rings have not been compared node by node. The first column was made before each stage device's flicker was averaged over the cycle on its own, which moves the stage figure by about 2 %.

| Figure | First loop | Filtered nbias | Whole units | Schematic ring | Drawn ring | Unit |
|---|---|---|---|---|---|---|
| `jitter_ps` | 204.5 | 63.7 | 19.17 | 13.13 | 10.35 | ps |
| `jitter_stages_ps` | 3.89 | 4.38 | 3.81 | 3.65 | 3.00 | ps |
| `jitter_bias_ps` | 204.4 | 63.4 | 18.72 | 12.52 | 9.81 | ps |
| `jitter_pump_ps` | 0.94 | 0.94 | 0.80 | 0.82 | 0.80 | ps |
| `jitter_filter_ps` | 1.41 | 1.41 | 1.41 | 1.31 | 1.17 | ps |
| `jitter_reference_ps` | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | ps |
| `l_1mhz_dbc` (free-running, every source in the frequency path) | −69.8 | −80.0 | −90.4 | −93.5 | −95.6 | dBc/Hz |
| `l_1mhz_stages_dbc` | −103.7 | −102.9 | −104.2 | −104.7 | −106.5 | dBc/Hz |
| `stage_flicker_corner_mhz` | 1.6 | 2.0 | 2.5 | 2.5 | 4.0 | MHz |
| `path_gain_misfit_pct` | 4.7 | 2.1 | 1.8 | 1.2 | 0.9 | % |
| `noise_cpu_s` | 138 | 159 | 176 | 161 | 81 | s |

In the first ring the beta multiplier's reference device (`xbias.xm1`) puts 114 nV/√Hz on nbias at 1 MHz, mostly flicker, and nbias moves the ring by about 3.2 to 4.0 GHz/V, so the bias path alone gives about 204 ps. The 2 kHz filter cuts that device to 2.6 ps. What is left is the flicker of the path's own mirrors. In the third ring these were the nmos reference `xmnd` (12.1 ps), the offset mirror `xmmir` (8.6 ps), `xmnp` (7.9 ps), the summing diode `xmps` (5.3 ps) and the offset device `xmoff` (4.4 ps). In the present ring they are `xmnd` (8.0 ps), `xmnp` (5.2 ps), `xmps` (4.9 ps), `xmoff` (3.9 ps) and `xmmir` (3.6 ps), and the estimate meets the 15 ps row. The stages give 3.7 ps, led by the nmos starving sinks (`xmnsa`, `xmnsb`, 1.9 ps each over the five stages).

The schematic ring's estimate is made at band 3 and 0.90 V (314 MHz/V, pump trim code 8), which the search keeps at tt. The variant just before the last trim of the offsets (64 mirror units, xmoff at W = 4.53) kept band 2 at 0.81 V and gave 14.2 ps, so the figure depends by about 1 ps on the band the search keeps.

Two rings with three range bits were also estimated on a side branch (38.7, 28.9 and 26.0 ps), but they lost the band hold at ss and −40 °C and were not taken.

### Regulator counted

The figures below are model estimates at tt on the extracted ring of the present layout, at band 5 and 0.852 V (281 MHz/V, trim code 10), each from `make noise` (bench `noise`, `signoff sim signoff/isospan.toml noise --corner tt`). The first column is commit 278cb4c, just before the regulator was counted, and the second commit 59f74aa, the first regulator with the ladder on its vtop. The third is commit 30151ea, the regulator as it stands: its filter charged from a follower of nbias, its amplifiers' pair at L = 2, a 60 µA vtop divider, and the ladder back on vdd. The ring still runs from vdd in the IP, so the slope and the current are those of today's ring at 1.8 V, and vring is loaded as if that ring ran from it. The bias path's 10.2 ps differs from the 9.81 ps of the drawn ring above, which was made at commit f4beab3 before the bias cell and the regulator changed, and the two have not been compared device by device.

| Figure | Before the regulator (278cb4c) | First regulator (59f74aa) | Regulator as it stands (30151ea) | Unit |
|---|---|---|---|---|
| `jitter_ps` | 10.77 | 10.92 | 10.90 | ps |
| `jitter_stages_ps` | 3.13 | 3.13 | 3.12 | ps |
| `jitter_bias_ps` | 10.21 | 10.21 | 10.18 | ps |
| `jitter_regulator_ps` | not counted | 1.79 | 1.88 | ps |
| `jitter_pump_ps` | 0.80 | 0.80 | 0.80 | ps |
| `jitter_filter_ps` | 1.17 | 1.17 | 1.17 | ps |
| `jitter_reference_ps` | 0.02 | 0.02 | 0.02 | ps |
| `l_1mhz_dbc` (free-running, every source in the frequency path) | −95.62 | −95.45 | −95.43 | dBc/Hz |
| `l_1mhz_regulator_dbc` | not counted | −109.6 | −109.0 | dBc/Hz |
| `ring_supply_mhz_per_v` (slope against the ring's supply) | not measured | 154.8 | 154.8 | MHz/V |
| `ring_supply_ma` (mean supply current) | not measured | 6.434 | 6.434 | mA |
| vring's noise at 1 MHz | not measured | 30.4 | 32.5 | nV/√Hz |
| `noise_cpu_s` | 65 | 77 | 63 | s |

The regulator adds about 0.13 ps to the total, which stays inside the 15 ps row. The budget of the isospan architecture (section Budgets) gives the regulator at most 4 ps of the jitter, and its 1.88 ps meets that. The ring's frequency is 746.82, 750.52 and 753.01 MHz at 1.78, 1.80 and 1.82 V, so the slope falls steeply with the supply here (185 MHz/V over the lower step, 124 over the upper one). With the stand-in of 232.4 Ω, vring sits at 1.495 V and carries 359 nV/√Hz at 10 kHz, 36.9 at 100 kHz, 32.5 at 1 MHz and 14.6 at 10 MHz.

| Device of the 30151ea run | Part | Noise on vring at 1 MHz | Share of the power at 1 MHz | Jitter alone |
|---|---|---|---|---|
| `xreg.xloop.xar.xi2` | vring amplifier, input device | 17.0 nV/√Hz | 27 % | 0.95 ps |
| `xreg.xloop.xar.xi1` | vring amplifier, input device | 16.9 nV/√Hz | 27 % | 0.95 ps |
| `xreg.xloop.xrd1` | vring divider, upper resistor | 12.4 nV/√Hz | 15 % | 0.69 ps |
| `xreg.xloop.xrd2` | vring divider, lower resistor | 11.8 nV/√Hz | 13 % | 0.66 ps |
| `xreg.xloop.xar.xl2` | vring amplifier, mirror load | 9.4 nV/√Hz | 8 % | 0.53 ps |
| `xreg.xloop.xar.xl1` | vring amplifier, mirror load | 9.2 nV/√Hz | 8 % | 0.52 ps |
| `xbias.xm1` | bias cell, reference device | 3.3 nV/√Hz | 1 % | 0.43 ps |

The input pair of the vring amplifier sets the regulator's share, and the divider comes next. The longer pair (L = 2 against 1) lowers its flicker but also its transconductance, which left its share a little higher than in the first regulator. The reference device of the bias cell gives most of the noise on vring below about 50 kHz, through the regulator's 3 kHz filter, but the loop takes most of that out. The share grows in proportion to the slope, so a ring that moves by 350 MHz/V on vring would give about 4.2 ps. If the ring on vring turns out that steep, a wider and better-fed input pair and a divider of lower resistance would lower the share.

## Limits of the estimate

The estimate is linear and continuous-time. It does not see the PFD's sampling or the pump's dead zone, and SSC is off. The stage part takes the five stages as alike and the buffers as noiseless. The stage copy holds its internal nodes at their DC solution at each bias point, not at their transient voltages. The filter and pump figures use the filter's planned R, C1 and C2 unless the caller gives the corner's values. The kit's resistors carry thermal noise only, so a resistor's flicker is not counted.

The regulator's stand-in is a resistor at the ring's mean current, so it does not see the ring's current pulses at each edge, and its current is that of today's ring at the corner's supply, not at 1.5 V. The ring's slope against its supply is a DC slope, used at every offset. Today's ring has one supply port, which the steps move as a whole, but the ring of the architecture keeps its V-to-I and first mirror on vdd, so once it has a vring port of its own the steps must move that port alone. The regulator's own supply is noiseless, so its rejection of supply noise is not in the estimate. The bias cell's devices reach the ring both through the bias path and through vring, and the two sources are added as uncorrelated. The reference device `xbias.xm1` gives 1.53 ps through the bias path and 0.53 ps through vring, so if the two were fully correlated with one sign the total would rise by about 0.07 ps.
