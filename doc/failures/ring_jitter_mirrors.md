# Jitter still above 15 ps

## Failure

The noise bench (`signoff sim signoff/isospan.toml noise --corner tt`, schematic) estimates 19.2 ps rms from 10 kHz to 12.5 MHz against 15 ps. Of that, 18.7 ps comes from the bias and V-to-I path.

## Attempts

| Attempt | Jitter at tt | Outcome |
|---|---|---|
| Offset from nbias through a 2 kHz filter | 204.5 to 63.7 ps | taken, see the note on the bias path |
| Larger mirrors, range bits and a shorter band unit (reworked ring) | 26.0 ps | lost the band hold at ss and −40 °C, not taken |
| References and starving devices lengthened together | not run | the stages' speed, temperature coefficient and gain at ss moved, not taken |
| Path built from whole units at eight times its current, nmos reference at sixteen | 19.6 ps, 19.2 ps with the offset mirror's share cut for the drift | taken |

## Cause

The flicker of a reference device reaches every stage at once, so it adds coherently, while each starving device's own flicker averages over the ten sinks or sources. At a fixed overdrive the relative flicker of a reference falls only with its gate area. In the present ring the largest parts left are xmnd (12.1 ps), the offset mirror xmmir (8.6 ps) and xmnp (7.9 ps). Halving them again by units takes four times the path current, and the path already takes about 3.4 mW of the ring's 7.9 mW at tt.

## Next

A stage whose starving devices are long without a large drain capacitance (for example a starving device shared by the true and complement inverters of a stage, or a cascode) would let the references grow in length with the same ratio, which cuts their flicker at no extra current. The band plan then has to be set again.
