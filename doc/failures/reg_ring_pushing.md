# Ring pushing through the regulator over 50 MHz/V

## Failure

The reg bench puts today's drawn ring on vring at its operating point and reads (f(1.89) − f(1.71)) / 0.18 V. At commit 986394a it gave +52.84 MHz/V at tt (band 0 at 1.2 V, 720 MHz) and +58.24 MHz/V at ff (band 2 at 0.93 V, 750 MHz), against ±50 MHz/V. At ss it gave +46.29 MHz/V at 125 °C and +34.51 MHz/V at −40 °C (commit 3811919).

## Cause

The regulator's reference moves with vdd. DC operating points of the regulator with a 250 Ω load (schematic, scratch deck) put nbias 3.88 mV higher at 1.89 V than at 1.71 V at tt, 4.34 mV at ss and 125 °C and 3.52 mV at ff and −40 °C. vring is 1.906 times the filtered nbias, so that alone moves vring by 6.7 to 8.3 mV, while vring moved by 5.6 to 8.6 mV in the same runs. The loop itself holds vring to a small part of that, and the DC rejection rows (26.6 to 33.6 dB) are set by nbias. The ring then moves by about 1.0 to 1.9 GHz/V of vring's change, through its stages and through its own offset devices, which take their gates from the same nbias.

## Fix

Not made in this round. The bias cell's beta multiplier was cascoded (low-threshold pmos mirrors with wide-swing cascodes, and an nmos cascode on the K = 4 device, commit 1e4c9a0), so nbias moved by 0.01 to 0.9 mV from 1.71 to 1.89 V at the sign-off corners and their temperature ends, and by 3.5 mV at ff and 125 °C. The reg bench then gave +6.10 MHz/V at tt and +3.31 MHz/V at ff, with 45.4 and 51.9 dB of rejection (`signoff sim signoff/isospan.toml reg --corner tt,ff -j 2` on the cells of commit 1e4c9a0). That core was not kept, because the same change gave nbias a swing of 23.1 mV from −40 to 125 °C at ff where the plain core gives 16.0 mV, and today's ring, whose offset is tuned to the plain core, then drifted by 4.42 % at ff against the 3 % row (whole `signoff run` of commit 7472ed2). An nmos cascode alone kept the plain core's swing within 0.4 mV but left nbias 3.5 to 5 mV low at every corner, and shortening the core's resistor to restore it raised the swing again (scratch DC points). The row stays in `signoff/pending` until the ring redrawn for vring takes its offset from a source that does not follow vdd.
