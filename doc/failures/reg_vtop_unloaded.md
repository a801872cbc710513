# vtop loop oscillating without its ladder

## Failure

With the bias ladder back on vdd, the whole `.ci/run` of commit 0762f5a stopped the reg bench at tt ("vring moved 105.8 µV between its last two spans at 1.80 V, not settled") and at ss and −40 °C, where the loop gain read 0.855, 2.09 and 0.683 at 1.5, 3 and 4.5 MHz, so no tone pair bracketed one crossover. A transient of the regulator alone with 250 Ω on vring and nothing on vtop (schematic, tt and ss at −40 and 25 °C) showed vtop swinging between 0.86 and 1.56 V, and vring by 5 to 6 mV with it.

## Cause

The vtop loop was designed with the ladder's 140 µA as its load. Its own divider drew 10 µA, so without the ladder the pass device carried 10 µA, its transconductance fell about twelvefold, and the output pole dropped below the crossover that the Miller capacitor sets. The reg bench's earlier runs had the ladder on vtop and did not see it.

## Fix

The divider is now 20 kΩ of res_high_po_1p41 (L = 30.5 and 58), 60 µA, which keeps the loop settled at tt, ss and ff at both temperature ends with and without the ladder (ripple under 20 µV on the same deck). A 48 kΩ load still rang by 2.4 mV at tt and 125 °C. The regulator's own power rises by about 0.09 mW.
