# Charge pump

The pump (`cells/cp.spice`) is a current-steering charge pump with cascoded sources. Each source runs all the time and a pair of switches steers it either into vctrl or into a dummy node, which a follower holds at the vctrl voltage. The pump current is (8 + code) × 2.5 µA, from 20 µA at code 0 to 97.5 µA at code 31, with 50 µA at the design centre (code 12).

The unit current is vref across a res_high_po matched to the filter resistor. A two-stage regulator forces vref (0.55 V at 1.8 V) across Rref, which is ten 5.5 kΩ segments of the filter's 1.41 µm res_high_po, so Rref is 55 kΩ and carries 10 µA. Because vref and the calibration taps come from one vdd ladder, R, the bias current and the supply cancel in Kvco × Icp × R. The follower's drain current sets the pmos master (xmpm, four units), which the up sources copy. A second pmos copy (xmpx, eight units, 20 µA) feeds the nmos master (xmnm, eight units), which the down sources copy.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vref | input | 0.55 V at 1.8 V from the bias ladder |
| up, upb | input | PFD up output and its complement |
| dn, dnb | input | PFD down output and its complement |
| t0 to t4 | input | trim code, t0 the LSB |
| cal | input | when asserted, both sources park on the dummy and vctrl is connected to vcal |
| vcal | input | calibration tap from the bias cell's selector |
| vctrl | output | filter node, 0.5 to 1.2 V |

## Sources and matching

Every source is built of unit devices at 2.5 µA, so the up and down currents follow the masters by unit count alone.

| Array | Device | Unit W/L (µm) | Units |
|---|---|---|---|
| up master xmpm, up copy xmpx | pfet_01v8_lvt | 12/4 | 4 and 8 |
| up sources xmusf, xmus0 to xmus4 | pfet_01v8_lvt | 12/4 | 8 fixed, 1, 2, 4, 8, 16 |
| down master xmnm | nfet_01v8 | 4/4 | 8 |
| down sources xmdsf, xmds0 to xmds4 | nfet_01v8 | 4/4 | 8 fixed, 1, 2, 4, 8, 16 |
| cascodes | pfet_01v8_lvt 3/0.5, nfet_01v8_lvt 2/0.5 | | one a unit |

The error of the up-to-down ratio is the error of the up sources against xmpm, less that of xmpx against xmpm, less that of the down sources against xmnm. The error of xmpm itself cancels, but every other array adds. The kit's threshold mismatch is 10.9 mV·µm for pfet_01v8_lvt against 5.9 mV·µm for pfet_01v8, and 5.5 mV·µm for nfet_01v8_lvt against 3.4 mV·µm for nfet_01v8. The down units use the standard-threshold nfet for that reason. The up units must stay low-threshold, because a standard pfet would take the master's gate below the 0.7 V that the regulator's follower needs above vref. The up units are therefore four times the area of the first design's 6/2 instead.

Note that every array carries `mult` equal to its `m`. The kit divides its mismatch by the square root of W × L × mult, and ngspice does not pass `m` on to `mult`, so an array written with `m` alone draws one threshold shift for all its units, as a single unit would. If you add an array, you must give it both.

## Cascodes and headroom

The cascode gate bias sets 0.27 V across each source device at tt (0.22 to 0.25 V at ss with the passives low, 1.71 V and 125 °C). The steering switches are low-threshold devices, which drop about 80 mV (up) and 30 mV (down) at the full current. At the top of the window the up cascode runs close to its saturation edge at 1.71 V and 125 °C, so the up current at code 31 falls by about 2 % from vctrl 0.5 V to 1.2 V there.

## Trim and calibration

A cleared trim bit parks both the source and the cascode gate of its units at the rail, so two off devices stand in series. Parking the low-threshold cascode alone leaks several microamps through 31 units at 125 °C. While cal is asserted, both sources are steered to the dummy and the transmission gate xmkn and xmkp connects vctrl to vcal, which lets the trim logic force the calibration taps onto the filter.

## Results

The figures come from the schematic netlists with `signoff sim`, the pump bench's with the extracted ring. The calsettle and pump rows and the pumpspur row of 20 samples come from commit 7556926, with C2 of 8 pF. The pumpspur row without mismatch comes from an earlier bench and was not run again. The match is the largest difference of up and down current over their mean, over vctrl 0.5 to 1.2 V at codes 0, 12 and 31 (`benches/cpdc.py`).

| Run | Figure | Value | Limit |
|---|---|---|---|
| `cpdc --corner tt`, −40 and 125 °C | match | 0.65 % and 0.50 % | 3 % |
| `cpdc --corner ss`, −40 and 125 °C | match | 1.09 % and 1.15 % | 3 % |
| `cpdc --corner ff`, −40 and 125 °C | match | 0.48 % and 2.20 % | 3 % |
| `cpdc --corner tt --samples 20` | worst match of 20 samples | 2.04 % (sample 8), none above 3 % | 3 % |
| `cpdc --corner tt --samples 20` | Icp at code 12 over the samples | 49.1 to 51.4 µA | |
| `cpdc`, crossing `ss_rc_low` | match | 2.54 % | 3 % |
| `calsettle --corner tt` at 25, −40 and 125 °C | calibration error | 0.026 to 0.057 mV | 1 mV |
| `calsettle --corner ss` at −40 and 125 °C | calibration error | 0.207 and 0.332 mV | 1 mV |
| `calsettle --corner ff` at −40 and 125 °C | calibration error | 0.0014 and 0.0056 mV | 1 mV |
| `pump --corner tt` at 25, −40 and 125 °C | reference spur | −98.5, −100.8 and −91.5 dBc | −35 dBc |
| `pump --corner tt` at 25, −40 and 125 °C | reset pulses, narrower and wider | 261.0 to 286.3 ps | 150 to 500 ps |
| `pump --corner tt` at 25 °C | Icp at the chosen code 10, match | 45.05 µA, 0.63 % | |
| `pump --corner ss` at 125 and −40 °C | reference spur | −89.7 and −97.9 dBc | −35 dBc |
| `pump --corner ss` at 125 and −40 °C | reset pulses, narrower and wider | 335.6 to 348.5 ps | 150 to 500 ps |
| `pump --corner ff` at −40 °C | reference spur | −88.3 dBc | −35 dBc |
| `pump --corner ff` at −40 °C | reset pulses, narrower and wider | 215.7 to 219.5 ps | 150 to 500 ps |
| `pumpspur --corner tt --samples 0`, with C1 held but no start hold | reference spur without mismatch | −100.4 dBc | −35 dBc |
| `pumpspur --corner tt --samples 20 -j 2` | worst reference spur of 20 samples | −97.2 dBc (sample 20) | −35 dBc |

C2 of 8 pF moves the calibration error by at most 2 µV. A copy with the 6 pF filter read 0.205 and 0.330 mV at ss and 0.0014 and 0.0056 mV at ff.

The planted fault `cp_trim_bit4_weight` (bit 4 of the up trim with eight units in place of sixteen) gives a match of 23.5 % in `cpdc --corner tt`, run on a patched copy.

The 2.20 % at ff and 125 °C is a systematic error, the same within 0.2 % in the first design. At code 31 in the `ss_rc_low` crossing the up current falls from 103.5 µA to 101.3 µA over the window while the down current stays within 103.7 to 103.9 µA.

## Pump bench

The pump bench (`benches/pump.py`, with the decks `benches/pump_currents.sp`, `pump_reset.sp` and `pump_loop.sp`) takes the ring's band and gain from the runs that the ring page describes and picks the trim code from them. It then sweeps the pump currents at that code, runs three periods of aligned reference and feedback for the reset pulses, and closes the loop for 36 reference periods, of which it reads the spur over the last 12. The loop takes steps of at most 1 ns between the edges.

The loop runs 36 periods since C2 went from 6 to 8 pF. The filter's third pole then lies at 1.9 MHz, and the loop rings for about 20 periods after its start. With 24 periods, 12 of them read, the run at ss and 125 °C ends inside that ringing. Read from one run of 48 periods at that corner, the drift over the 12 periods read is 43.4 µV when they end at period 24, 65.0 µV at period 26, 50.7 µV at 30, 16.2 µV at 34 and 4.5 µV at 36, against the 50 µV check. At 36 periods the check keeps its 50 µV. The loop run took 21.1 CPU seconds at tt and 25 °C, half as much again as 24 periods would take.

The figures below come from the extracted ring with the other blocks' schematics (`signoff sim signoff/isospan.toml pump --corner C`, one corner at a time, commit 7556926). The drift is that of vctrl over the 12 periods read. The last column is the spur with C2 of 6 pF and 24 periods (commit 5ffe875).

| Corner, temperature | Trim code | Reset pulses (ps) | Drift (µV) | ref_spur_dbc | 6 pF, 24 periods |
|---|---|---|---|---|---|
| tt, 25 °C | 10 | 271.7 to 275.2 | 1.8 | −98.53 | −95.45 |
| tt, −40 °C | 8 | 261.0 to 264.5 | −2.1 | −100.77 | −102.66 |
| tt, 125 °C | 15 | 282.8 to 286.3 | 3.8 | −91.47 | −88.46 |
| ss, −40 °C | 15 | 335.6 to 341.2 | 5.6 | −97.89 | −94.87 |
| ss, 125 °C | 22 | 344.5 to 348.5 | 4.5 | −89.68 | −86.62 |
| ff, −40 °C | 2 | 215.7 to 219.5 | 3.7 | −88.33 | −86.14 |

At ff and 125 °C the bench stops, as before, because the ring's band has no 745 to 755 MHz span in the window (the band cover shortfall in `signoff/pending`). The gain, trim code, currents and reset pulses came out as with 6 pF, within 0.1 ps. The larger C2 lowers the ripple, and the spur reads 2.2 to 3.1 dB lower at five of the six runs and 1.9 dB higher at tt and −40 °C, within the 2 to 4.5 dB by which one run moves from one window to the next. Every spur stays more than 50 dB below the −35 dBc limit. The three corners took 189, 179 and 127 CPU seconds (79, 74 and 64 s of wall time), with the temperatures of a corner run side by side.

## Reference spur under mismatch

Mismatch moves the phase at which the pump's charge balances by up to about 25 ps, and the filter's 60 kHz zero then leaves a tail of several microseconds before vctrl settles. The `pumpspur` bench (`benches/pump.py spur`) closes the loop of the PFD, pump and filter in three steps, so that each sample reaches its own balance within a fixed count of periods:

1. The dummy starts at vctrl by an initial condition. For the first two reference periods, vctrl and the oscillator phase are held. The deck's operating point has dn high, so without these the dn pulse at the start and the dummy's recovery from vdd would kick the phase by hundreds of picoseconds.
2. Until the 16th period, C1 is held at the lock voltage and the loop runs with 1.5 times the oscillator gain. With C1 held the loop is of type 1, so it settles to the balance phase with a time constant of about 150 ns and no slow tail.
3. C1 is let go 0.5 ns before the 17th reference edge, and the loop runs free for 16 periods. The spur is read over the last 12, which must not drift by more than 50 µV.

The holds are bench conductances of 0.1 S that switch off at their time. The bench runs at trim code 12 with the design-centre gain of 250 MHz/V and vctrl at 0.85 V, because the ring's own mismatch is not part of this row. The oscillator and divider are the same phase integrator as in the pump bench. The loop takes steps of at most 2 ns between the edges, and each sample takes about 19 CPU seconds on a loaded machine (37 s for two samples with `signoff sim signoff/isospan.toml pumpspur --corner tt --samples 2`, against 84 s at commit 60fdd44 with steps of at most 200 ps and 46 s with steps of at most 1 ns). The two samples gave −101.04 to −99.38 dBc, against −100.03 to −99.68 dBc before and −100.87 to −99.39 dBc with 1 ns steps. All 20 samples (`--samples 20`, commit 4d881bf) gave −103.61 to −94.91 dBc, the worst again in sample 20, in 408 CPU seconds. With C2 of 8 pF (`signoff sim signoff/isospan.toml pumpspur --corner tt --samples 20 -j 2`, commit 7556926) they gave −105.53 to −97.20 dBc, the worst still in sample 20, and vctrl moved by at most 24.1 µV over the periods read (sample 20), against the 50 µV check. The 20 samples took 507 CPU seconds and 4.4 minutes of wall time, 20 to 31 CPU seconds in the simulator each.

In the earlier bench, which ran free for 24 periods and read the last 20, the balance phase of the 20 samples lay between −43.9 ps and +13.6 ps (fb after ref), vctrl moved by at most 6.5 µV over the periods read, and the spur lay between −106.6 and −94.8 dBc. The 12-period window gives −106.53 to −94.75 dBc over the same samples (`signoff sim` of pumpspur at tt with 20 samples, schematic). A single sample moves by up to 4 dB from one window to the next, while the worst of the 20 stays the same.
