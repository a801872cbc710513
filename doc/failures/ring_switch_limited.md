# Ring limited by its switches, not by the starving current

## Failure

With switches of 3 µm (pmos) and 1.5 µm (nmos) and a latch at minimum length, a tt schematic sweep gave a frequency that rose only as the square root of the starving current, and band 0 moved from 647 to 733 MHz (13 %) when vdd went from 1.71 to 1.89 V at fixed current. That supply step alone would have used the whole hold range at ss.

## Cause

The starving sources carried more current than the switches could pass with their gates still slewing, so the starving devices sat in triode (their drains stayed within 0.35 V of the rail) and the switch drive, which follows vdd, set the delay.

## Fix

The switches were widened to 20 µm (pmos) and 10 µm (nmos), the latch moved to L = 0.3 so that it is weaker than the starved inverters, and the starving current was set lower for the same frequency. At 524 MHz the ring then moved by 0.4 % over the supply range. At the 700 to 1000 MHz of the band plan it is partly switch-limited again, so a pfet_01v8_lvt from vdd with its gate at nbias takes a current out of the sum that grows with vdd. Its share was chosen so that band 7 at tt moves by less than 2 % from 1.71 to 1.89 V.
