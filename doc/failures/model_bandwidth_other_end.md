# Bandwidth at the other temperature end at ff

## Failure

The model bench at ff (1.89 V, −40 °C) trims the loop to 0.997 MHz. With the trim kept and the oscillator at 125 °C, the bandwidth falls to 0.664 MHz, below the 0.7 MHz floor of the `bandwidth_other_end` row. At tt the same figure is 0.867 MHz and at ss 1.214 MHz, both inside the row.

## Cause

The chosen band at ff (band 7) has a gain of 441.5 MHz/V at its lock point at −40 °C and 299.9 MHz/V at 125 °C, a fall of 32 %. The pump current, the filter R and the bias follow the same resistor, so their product with the gain leaves the oscillator's gain change alone in the bandwidth. The trim is made once, at start-up, so nothing takes that change out.

## Attempts

| Attempt | Ring | Gain of the chosen band at ff, −40 °C to 125 °C | Outcome |
|---|---|---|---|
| 1 | first ring, band 7 | 441.5 to 299.9 MHz/V (0.68) | 0.664 MHz at the other end |
| 2 | present ring, offset mirror's share set for the drift, bias path at eight times its current | 421.1 to 298.3 MHz/V (0.71) | 0.659 MHz in the whole run of 4fc72ea |
| 3 | range-bit ring with low-threshold switches and a flat res_xhigh_po degeneration (`range_ring_starved_gain.md`) | 467.2 to 317.6 MHz/V (0.68) | not run in the model bench, which reads only range 0 of that ring; the ratio is that of attempt 1, so the cause above puts it near 0.66 MHz |

## Fix

The fix belongs to the ring. Its gain at ff must change by less than about 25 % from one temperature end to the other for both ends to stay within 0.7 to 1.4 MHz with the present trim target. The trim target is the plan's Kvco × Icp of 12.5 A·kHz/V. A target about 7 % higher would lift the ff figure to 0.7 MHz with no margin, and it would move the ss figure (1.214 MHz, trimmed hot and run cold) toward 1.4 MHz and the SSC jitter toward its limit, so the target is kept. The filter sets only the centre of the two figures, not their ratio.
