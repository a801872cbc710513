# Band step over 5 % with one bank for the whole process spread

## Failure

The own row `band_step` holds adjacent bands within 5 % at the mid tap, so that the hold budget keeps its 30 mV margin. The vco bench of the present ring (whole run of 4fc72ea, schematic) gives 7.21 % at ss and −40 °C, 6.76 % at ss and 125 °C, 5.76 % at tt and −40 °C and 4.91 % at ff and −40 °C.

## Cause

The 3-bit bank is the only coarse control of the present ring, so its range has to hold the whole process spread. The search keeps band 0 at ss and band 7 at ff, and the cover margins at the two ends (28.3 MHz at ss and 125 °C, 55.4 MHz at ff and 125 °C) leave no range to give up. The bank runs from code 0 to code 7 over about 1.42 in capacitance. Seven steps over that range are at least 1.42^(1/7) = 5.1 % apart even with ideal geometric weights, and binary weights put the largest step at code 0, where the unit is the largest share of the node (about 6 % at tt). At ss the MIM capacitance per area is higher and the ring is partly limited by its switches, which takes the code-0 step from 6 % in capacitance to 7.2 % in frequency.

Weights other than binary flatten the steps only a little. By calculation, weights of 1, 2.05 and 4.27 units (the unit 13 % smaller) give at most about 5.5 % in capacitance over a range of 1.38, so about 6.5 % at ss, at a cost of 3 % of range that the ss end does not have.

## Attempts

| Attempt | Ring | Largest band step | Outcome |
|---|---|---|---|
| 1 | present ring, unit cut from 1 × 2.4 to 1 × 2.1 µm | 6.9 % at ss (vco bench, before the 5 % row and the 12 fF wire loads) | taken; the range fell from 1.48 to 1.42, the least the ss and ff ends allow |
| 2 | reworked ring with three range bits beside the nmos reference and a 1 × 1.4 µm unit (`ring_rework_hold.md`) | 3.76 to 4.78 % | met, but the ring lost `band_hold` at ss and −40 °C through its supply pushing, so it was not taken |
| 3 | range-bit ring with low-threshold switches (`range_ring_starved_gain.md`) | 2.70 to 4.60 % | met, but the lock gain fell to 193.8 MHz/V at ss and 125 °C, a row the present ring meets, so it was not taken |

The present ring's figure of 7.21 % is the best one of a ring that keeps every met row.

## Fix

Not found within the present stage. Both rings that met the row took part of the process spread out of the bank with a coarse current range chosen before the band search, which lets the bank's range shrink to about 1.2 and its steps to under 5 %. They lost other rows through their stages, not through the range bits. The row needs that range control together with a stage that stays starved at ss and 125 °C (`ring_stage_starved.md`).
