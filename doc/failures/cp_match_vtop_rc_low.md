# Pump match at ss_rc_low with vref on vtop

## Failure

With the bias ladder on the ring regulator's vtop, the cpdc bench at the `ss_rc_low` crossing (ss transistors, 1.71 V, 125 °C, resistors and capacitors low) gave a match of 3.61 %, against the 3 % of row `pump_match` and 2.54 % with the ladder on vdd. At code 31 the up current falls from 118.06 µA to 114.55 µA as vctrl rises to 1.2 V, while the down current stays within 118.38 to 118.76 µA. The run was `signoff sim` of the scratch crossing configuration that the crossings page describes, on the benches and cells of commit 9925b81.

## Cause

vtop is a gain of nbias, and nbias is the gate voltage of the beta multiplier, which rises with the bias current when the resistors are low. At `ss_rc_low` the reference current is 16.2 µA and vtop is 1.299 V, 8.2 % above 1.2 V, so vref is 0.595 V. Rref is low there as well, so the pump current at code 31 is 118 µA against 103.5 µA with the ladder on vdd, and at 1.71 V the up cascode leaves saturation near the top of the window. At `ff_rc_high` vtop is 1.142 V, 4.8 % low, and the match is 0.31 %.

## Fix

Not made. Either vtop must come from a reference that does not follow the bias current over the resistor corner, which is the regulator's, or the up cascode must be widened for headroom, which the crossings page already names as the next step for the match's margin. At the sign-off corners, which pair the resistors with the transistors, vtop lies within 1.192 to 1.222 V and the match within 2.22 %, so row `pump_match` is met there.

The ladder on vtop was not kept in this round (see the note on the ladder on vtop and the loop's correction count), so the pump runs from the ladder on vdd again and this crossing reads as before.
