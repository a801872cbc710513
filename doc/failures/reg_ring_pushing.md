# Ring pushing through the regulator over 50 MHz/V

## Failure

The reg bench puts today's drawn ring on vring at its operating point and reads (f(1.89) − f(1.71)) / 0.18 V. At commit 986394a it gave +52.84 MHz/V at tt (band 0 at 1.2 V, 720 MHz) and +58.24 MHz/V at ff (band 2 at 0.93 V, 750 MHz), against ±50 MHz/V. At ss it gave +46.29 MHz/V at 125 °C and +34.51 MHz/V at −40 °C (commit 3811919).

## Cause

The regulator's reference moves with vdd. DC operating points of the regulator with a 250 Ω load (schematic, scratch deck) put nbias 3.88 mV higher at 1.89 V than at 1.71 V at tt, 4.34 mV at ss and 125 °C and 3.52 mV at ff and −40 °C. vring is 1.906 times the filtered nbias, so that alone moves vring by 6.7 to 8.3 mV, while vring moved by 5.6 to 8.6 mV in the same runs. The loop itself holds vring to a small part of that, and the DC rejection rows (26.6 to 33.6 dB) are set by nbias. The ring then moves by about 1.0 to 1.9 GHz/V of vring's change, through its stages and through its own offset devices, which take their gates from the same nbias.

## Fix

Not made, since the bias cell and the regulator are outside the bench. A reference that moves by about 1 mV or less from 1.71 to 1.89 V would bring vring's change near 2 mV and the pushing well inside the row at every corner. Two ways are open. The bias cell's beta multiplier can be cascoded so that nbias follows vdd less, or the bias core can run from a supply that the regulator already holds, which needs its own start-up check, because a trial with the core on vring settled at the zero-current state in a DC operating point. The ring drawn for vring, due next, also changes the ring's share.
