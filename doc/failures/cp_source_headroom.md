# Pump up current falling with vctrl

## Failure

In the first pump, the up current fell by 2.7 % from vctrl = 0.5 V to 1.2 V at code 12, and the up/down match reached −4.2 % at code 31 at tt, against ±3 %. The run was a DC sweep of vctrl with the bias and pump cells.

## Cause

The cascode gate bias left 0.17 V across each source device, about its saturation voltage, and the cascodes were 0.5 µm long. The source devices sat at the edge of triode, so the output resistance of each branch depended on the short cascode alone, and the masters and the output branches ran at different drain voltages.

## Fix

The cascode bias resistors now set 0.27 V across every source device, which the 1.71 V supply still allows at vctrl = 1.2 V with 80 mV across the steering switch. The DC sweep gives a match within 1.1 % at tt, 1.7 % at ss and 0.8 % at ff (`benches/cpdc.py`).
