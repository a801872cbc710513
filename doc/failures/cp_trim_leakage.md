# Up current raised by leaking trim bits when hot

## Failure

At ff and 125 °C, code 0, the up current was 27.9 to 29.7 µA against 23.4 µA down, a mismatch of 24 %. At tt and 125 °C the error was 8 % at code 0. The corners themselves (ff at −40 °C, ss at 125 °C) were within 1 %. The run was the DC sweep of the pump.

## Cause

A cleared trim bit only parked its pfet_01v8_lvt cascode gates at vdd, with the source devices left on. At 125 °C the subthreshold leakage of 31 units of low-threshold cascode at zero gate drive added several microamps to the up output. The down side, on nfet_01v8_lvt, leaks far less.

## Fix

A cleared bit now also parks the gates of its source devices at the rail (vdd for up, vss for down), so two off devices stand in series. The mismatch at ff and 125 °C is now 2.0 % at code 12 and 1.2 % at code 0.
