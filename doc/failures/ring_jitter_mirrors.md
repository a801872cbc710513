# Jitter above 15 ps from the bias path

## Failure

The noise bench (`signoff sim signoff/isospan.toml noise --corner tt`, schematic) estimated 19.2 ps rms from 10 kHz to 12.5 MHz against 15 ps after the third attempt. Of that, 18.7 ps came from the bias and V-to-I path.

## Attempts

| Attempt | Jitter at tt | Outcome |
|---|---|---|
| Offset from nbias through a 2 kHz filter | 204.5 to 63.7 ps | taken, see the note on the bias path |
| Larger mirrors, range bits and a shorter band unit (reworked ring) | 26.0 ps | lost the band hold at ss and −40 °C, not taken |
| References and starving devices lengthened together | not run | the stages' speed, temperature coefficient and gain at ss moved, not taken |
| Path built from whole units at eight times its current, nmos reference at sixteen | 19.6 ps, 19.2 ps with the offset mirror's share cut for the drift | taken |
| References at twice their current and the offset mirror from long units, stages and band plan unchanged | 13.13 ps | taken |

## Fourth attempt

The two reference branches were doubled at the same current density, so ng, pg and every stage's current stay where they were: xmpn and xmnd at 32 units, xmnp and xmpd at 16. On its own this gave 16.2 ps (xmnd from 12.0 to 8.6 ps, xmnp from 7.6 to 5.8 ps) and left the vco figures at tt close to the third attempt's (pushing −183.5 against −185.4 MHz/V at −40 °C). The larger xmpn moves the pole of the sum node from 42 to 21 MHz at tt, which is still 20 times the loop bandwidth.

The offset mirror xmmir was then lengthened from L = 1 to L = 4. Each variant was run through the noise bench and the vco bench at tt, ss and ff (both temperature ends):

| Offset mirror and offset device | Jitter at tt | What moved against the third attempt |
|---|---|---|
| 8 units of W = 3.76, L = 4, xmoff W = 4.32 | 14.29 ps | gain max 564.4 MHz/V at ff and −40 °C (553.3), gain min 133.3 MHz/V at ss and 125 °C (134.5), pushing −188.6 MHz/V at tt and −40 °C (−185.4) |
| 8 units of W = 7.91, L = 8, xmoff W = 7.56, L = 8 | 13.98 ps | not swept, four times the gate area on nbf for 0.3 ps |
| 64 units of W = 0.5, L = 4, xmoff W = 4.53 | 14.21 ps | pushing −188.0 MHz/V at tt and −40 °C, band step 7.226 % at ss and −40 °C (7.209) |
| 62 units of W = 0.5, L = 4, xmoff W = 4.63, xminj W = 0.955 | 13.13 ps | pushing −185.9 and +142.8 MHz/V (−185.4, +142.6), band step 7.216 % (7.209) |

A wide L = 4 mirror has a lower threshold than the narrow L = 1 unit it replaces, so it runs at a larger overdrive and spreads less over process: against the old mirror the offset current came out about 1 % high at ss and 3 % low at ff, which moved the gain rows at both corners. Narrow units of W = 0.5 at L = 4 spread about as much as the old mirror, and a mix of 62 of them with a slightly narrower xmoff holds the offset current within about 1.5 % of the third attempt at every corner. The long mirror also has a lower drain conductance, which took about 1.5 µA/V of rise with vdd out of the sum and made the pushing at tt and −40 °C 2.6 MHz/V more negative. Six xminj units 0.5 % narrower took most of that back. The last variant is the one taken. The remaining shifts in the pushing and the band step are below 0.3 % of each figure, in rows that were already missed.

The ring bench gives 11.97 mW at tt against 7.91 mW before and the 12 mW limit. Part of the rise comes from the search, which now keeps band 3 at 0.90 V where it kept band 2 at 0.80 V. The power has no room left for a further doubling.

## Cause

The flicker of a reference device reaches every stage at once, so it adds coherently, while each starving device's own flicker averages over the ten sinks or sources. At a fixed overdrive the relative flicker of a reference falls only with its gate area, and at a fixed length that costs current. In the kit's models the flicker of the offset mirror fell by about half from L = 1 to L = 4 and by only a further tenth at L = 8.

## Next

The largest parts left at tt are xmnd (8.0 ps), xmnp (5.2 ps), xmps (4.9 ps), xmoff (3.9 ps) and xmmir (3.6 ps). A further cut by current would exceed the power row. xmps at L = 2 with xmpn at L = 1 would change their ratio by about 25 % over temperature, and xmnp at L = 1 against xmnd at L = 0.5 by about 15 %. A stage whose starving devices are long without a large drain capacitance (for example a starving device shared by the true and complement inverters of a stage, or a cascode) would let the references grow in length with the same ratio, which cuts their flicker at no extra current. The band plan then has to be set again.
