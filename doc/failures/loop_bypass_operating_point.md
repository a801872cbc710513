# Transistor loop started from a false operating point with device bypass

## Failure

The whole-loop deck at tt was run with `.option bypass=1` to save time. Its operating point converged only through true gmin stepping and came out with the kit buffers of the bench at mid-rail (ref 0.84 V with its input at 0 V, rstb 0.85 V with its input at 1.8 V) and 220 mA drawn from the top's supply. The ring then ran near 1.1 GHz at the preset vctrl, where the ring bench gives 748 MHz.

## Cause

With bypass a device keeps its last evaluation while its terminal voltages move less than the tolerances. During gmin stepping the steps are small, so the digital gates were never evaluated again and the solver accepted a state that is no solution of the circuit. The same deck without bypass converged to ref at 0 V, rstb at 1.8 V and 3.8 mA.

## Fix

`loop.py` leaves bypass off and keeps only reltol at 3e-3 and xtrtol at 7 to save time.
