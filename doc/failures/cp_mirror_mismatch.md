# Pump match lost to mirror mismatch

## Failure

Over 20 mismatch samples at tt, the worst up-to-down match was 12.81 % against the specification's 3 %, with 17 samples above 3 % and 1.10 % without mismatch. The error was alike at trim codes 0, 12 and 31. The run was `signoff sim signoff/isospan.toml cpdc --corner tt` on the schematic.

## Cause

Two causes added up. The kit scales its threshold mismatch by 1/sqrt(W × L × mult), and ngspice does not pass an instance's `m` on to `mult`. Every array written with `m` alone (the masters at m=4, the fixed sources at m=8, trim bit 4 at m=16) therefore drew one threshold shift for all its units, as a single unit does. The units were also small for low-threshold devices, whose mismatch is 10.9 mV·µm (pfet_01v8_lvt) and 5.5 mV·µm (nfet_01v8_lvt): a 6/2 pfet unit and a 2/2 nfet unit each gave about 3 % of current error. The ratio carries the error of the up sources, of the second pmos copy xmpx, of the nmos master xmnm and of the down sources, so the four-unit xmpx and xmnm weighed most.

## Fix

Each attempt was run with 20 samples at tt.

| Attempt | Change | Worst of 20 | Nominal |
|---|---|---|---|
| 1 | `mult` equal to `m` on every array, no resize | 5.30 % (4 above 3 %) | 1.04 % |
| 2 | as 1, up units 12/4, down units nfet_01v8 4/4, xmpx and xmnm eight units at 20 µA | 2.04 % (none above 3 %) | 0.65 % |

The up units stay low-threshold because a standard pfet at 2.5 µA needs about 1.17 V of gate drive, which would put the master's gate below the regulator follower's drain headroom above vref. The second attempt is the design.
