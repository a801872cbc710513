# Bias start slowed by the regulator's reference filter

## Failure

With the ring regulator in the bias start-up bench (commit 278cb4c), the bench still read start times of 1.1 to 1.3 µs, because it judged the reference current against its value at the end of a 20 µs run. That value was 2 to 4 % below the current that the cell settles to. A run of 400 µs at ss and 125 °C showed the reference current within 2 % of its settled 10.12 µA only 46.7 µs after the supply ramp. The rows `bias_start` (5 µs) and `bias_zero_exit` (2 µs) were therefore missed at every corner while the bench showed them met.

## Cause

The regulator's reference filter (4 MΩ and 12.5 pF, τ about 50 µs) hangs on nbias. While it charges it draws up to about 0.2 µA from nbias, 2 % of the reference current, and the beta multiplier's loop raises that to a deficit of about 3.6 % in the reference device. The deficit decays with the filter's time constant, so every mirror of nbias stays more than 2 % low for tens of microseconds.

## Fix

The bench now runs each start for 100 µs in steps of at most 5 ns and times it against the settled current of the operating point, which its ladder run gives. It reads the rows as missed (`signoff sim signoff/isospan.toml biasstart --corner C --samples 0` on commit cccac7e):

| Corner | `start_us`, −40 and 125 °C | `zero_exit_us`, −40 and 125 °C | Before, `start_us` | Before, `zero_exit_us` |
|---|---|---|---|---|
| tt | 55.30, 35.70 | 54.51, 34.96 | 1.019, 1.099 | 0.237, 0.086 |
| ss | 73.82, 47.38 | 72.98, 46.60 | 1.003, 1.201 | 0.288, 0.241 |
| ff | 39.87, 25.78 | 39.12, 25.09 | 0.997, 1.025 | 0.187, 0.122 |

"Before" is the bench and cells of commit 037bd8a, without the regulator, whose figures equal those of the whole run of cc071c9.

The cell itself is not the cause, so the design fix belongs in the regulator, which must draw its filter's charge from a copy of nbias rather than from nbias. A copy made inside the regulator from four units of the reference device on nbias, a pfet mirror of four units and a diode of four units of the reference device, with the filter fed from that diode, was run once on a scratch copy of the netlist and not kept. With the bench above it gave `start_us` of 1.01 to 1.25 µs and `zero_exit_us` of 0.17 to 0.32 µs at tt, ss and ff at −40 and 125 °C, and vtop lay 3 to 7 mV lower than with the regulator as drawn. That copy draws about 80 µA from vdd. The ring's own bias filter (4 MΩ and 20 pF) hangs on nbias in the same way, but this bench does not hold the ring.

The regulator now charges its filter from a follower of nbias (`xab`, the regulator's amplifier with a one-unit tail and L = 4 in its pair and mirror), which takes no current from nbias. A mirror copy of four units, made of an nfet on nbias, a pfet mirror and an nfet diode, was tried first and not kept, because its drain conductance added about 1.5 mV to the reference's change from 1.71 to 1.89 V at ff and 125 °C, where the follower adds under 1 mV. With the follower the bench gave `start_us` of 1.06 to 1.35 µs and `zero_exit_us` of 0.20 to 0.44 µs at tt, ss and ff at both temperature ends, and with the cascoded bias core that followed, 1.00 to 1.36 µs and 0.43 to 0.64 µs (`signoff sim signoff/isospan.toml biasstart --corner tt,ss,ff --samples 0 -j 3` on commit ba90dca and on the cells of commit 1e4c9a0).

The ladder on vtop was not kept in this round, and the bias start bench holds the bias cell alone again. The follower stays in the regulator, so the regulator's filter will not load nbias when the ladder returns to vtop.
