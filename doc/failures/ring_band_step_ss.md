# Band step over 7 % at ss

## Failure

With band capacitors in units of 1 × 2.4 µm, the step from code 0 to code 1 at the mid tap was 6.7 % at tt and 7.8 % at ss (1.71 V, 125 °C) in schematic sweeps with the bias cell. Bands must be at most 7 % apart.

## Cause

The binary bank gives its largest frequency step at code 0, where the unit is the largest share of the node capacitance. At the ss corner the MIM capacitance per area rises by 11.5 % and its edge allowance widens, so a small unit grows by about 20 % while the transistor capacitance of the node grows much less.

## Fix

The unit was shortened to 1 × 2.1 µm. The vco bench then gave a largest step of 6.9 % at ss and 6.1 % at tt. The range from code 0 to code 7 fell from about 1.48 to 1.42 at tt, which is the limit this bank can give within the 7 % rule.
