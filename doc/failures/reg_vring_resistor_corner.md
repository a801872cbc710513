# vring follows the resistor corner

## Failure

The first reg bench stopped whenever vring lay more than 5 % from 1.5 V, taking that as a loop that does not regulate. At the crossings ss_rc_low (ss transistors, low resistors, 1.71 V, 125 °C) and ff_rc_high (ff transistors, high resistors, 1.89 V, −40 °C) it stopped at its first search run, with vring at 1.6127 V and 1.4074 V (commit 3811919), and measured nothing of the ring. The loop held its sense node on `ref` in both.

## Cause

vring is 1.906 times the filtered nbias, and nbias comes from the bias cell's beta multiplier, whose current is set by a resistor. Where the resistors move against the transistors, nbias moves by several percent, about +7.6 % at ss_rc_low and −4.9 % at ff_rc_high, as vring's settled values of 1.6143 V and 1.4270 V at commit b972ccd show. The sign-off corners move the resistors with the transistors, where nbias stays within about 1 % of 0.787 V. The ring on vring then runs 7.5 % above or 5 % below its planned supply. At ff_rc_high today's ring reached only 678 MHz at the top of the window on 1.427 V.

## Fix

The bench now stops only where `fb` lies more than 2 % from `ref`, which the planted fault with swapped amplifier inputs still meets by 7 to 48 %, and prints vring's value at every run. No row judges vring's value. A reference that does not follow the resistors, or a row on vring's set point over the crossings, is left to the regulator's design.
