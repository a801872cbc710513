# Ring drift from the bias current

## Failure

With the offset mirrored 2.5:1 from nbias by a plain nfet_01v8, band 0 at vctrl = 0.85 V ran at 713 MHz at −40 °C and 928 MHz at 125 °C in a tt schematic sweep with the bias cell, a drift of 30 % against the 4 % plan.

## Cause

The beta-multiplier current rises by about 52 % from −40 to 125 °C at tt (8.2 to 12.5 µA), and the offset was three quarters of the starving current. The nbias voltage itself stays within 5 mV of 0.785 V over temperature.

## Fix

Most of the offset now comes from a long nfet_01v8_lvt (W = 5.24, L = 4) with its gate at nbias. At that gate voltage its current falls by about 6 % from −40 to 125 °C. A plain mirror of nbias (0.575:1, rising with temperature) and the supply injection device (also rising, and subtracted) set the balance against the V-to-I, whose current rises as its threshold falls.
