# Regulator reference that followed vdd

## Failure

The first reference was the base-emitter voltage of a substrate pnp plus a copy of the bias current across about 24 kΩ, flat within 1.6 % from −40 to 125 °C at tt. On a design deck with a 250 Ω load it moved by 26 mV from 1.71 to 1.89 V at tt and −40 °C, which left about 15 dB of DC rejection at vring against the 20 dB row.

## Cause

The beta multiplier's current rises by 3.5 to 3.9 % from 1.71 to 1.89 V, through the drain conductance of its L = 1 devices. The drop across the resistor, about 0.48 V of the reference, carries that change in full.

## Fix

The reference is now nbias itself, filtered and amplified by the two loops. nbias moves by only 3 to 6 mV over the same supply range (0.4 to 0.8 %) and lies within about 1 % of 0.787 V over the corners and both temperature ends, so vring and vtop need no temperature correction. Two changes to the bias core were tried on the same deck and not kept. A longer pmos mirror (L = 2 and L = 4) cut the change of nbias at ff and 125 °C only from 6.1 to 5.1 mV. An nmos pair at L = 2 halved it but lowered the bias current by about a third, which would move every band of the ring.
