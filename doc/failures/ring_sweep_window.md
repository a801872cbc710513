# Slow bands read as dead at ss and −40 °C

## Failure

The vco bench at ss and −40 °C (1.71 V) reported bands 6 and 7 as not oscillating at vctrl = 0.5 and 0.6 V, left `overlap_mhz` out, and so failed the overlap row (schematic).

## Cause

The bench, not the ring. Each point ran 10 ns and the frequency was taken from the rising crossings after the first 3 ns, with four crossings required. A ring at about 450 MHz gives only three crossings in 7 ns, which the bench read as a dead ring.

## Fix

Each point now runs 12 ns and needs three rising crossings (two whole periods) after the first 3.6 ns, so frequencies down to about 360 MHz are read. A ring that stops after its start-up still gives NaN, which `tests/test_ringsim.py` checks.
