# Today's ring does not reach 750 MHz on vring

## Failure

On vring (1.49 V at tt), today's drawn ring reached only 719.9 MHz at tt with band 0 at the top of the window (1.2 V), and 635.8 MHz at ss and 125 °C and 586.5 MHz at ss and −40 °C (reg bench, commits 986394a and 3811919). At ff it reached 750.3 MHz at band 2 and 0.93 V. The reg bench therefore holds the ring at the window's top at tt and ss, as its rule for the operating point says, and the pushing and rejection there are read at that point.

## Cause

The ring is drawn for vdd. At 1.5 V its stage switches lose drive, and the ring is limited by them rather than by its starving current, the cause also given in the design review's finding on the 1.5 V ring supply (DR48).

## Fix

None in this bench. The ring drawn for vring, with its V-to-I and first mirror on vdd as the review asks, is due next, and the reg bench then measures it as it is.
