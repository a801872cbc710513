# Bandwidth at the other temperature end at ff

## Failure

The model bench at ff (1.89 V, −40 °C) trims the loop to 0.997 MHz. With the trim kept and the oscillator at 125 °C, the bandwidth falls to 0.664 MHz, below the 0.7 MHz floor of the `bandwidth_other_end` row. At tt the same figure is 0.867 MHz and at ss 1.214 MHz, both inside the row.

## Cause

The chosen band at ff (band 7) has a gain of 441.5 MHz/V at its lock point at −40 °C and 299.9 MHz/V at 125 °C, a fall of 32 %. The pump current, the filter R and the bias follow the same resistor, so their product with the gain leaves the oscillator's gain change alone in the bandwidth. The trim is made once, at start-up, so nothing takes that change out.

## Fix

The fix belongs to the ring. Its gain at ff must change by less than about 25 % from one temperature end to the other for both ends to stay within 0.7 to 1.4 MHz with the present trim target. A higher trim target would lift the ff figure but would take the ss figure (1.214 MHz, trimmed hot and run cold) above 1.4 MHz for a target 15 % higher, so it is not a fix. The filter sets only the centre of the two figures, not their ratio.
