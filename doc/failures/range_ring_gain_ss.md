# Least gain under 200 MHz/V at ss

This note belongs to the ring with three range bits (ports r0 to r2) that was tried beside the ring in `cells/` and not taken, since it lost a row that ring meets (see `ring_rework_hold.md`). Its attempts count toward the oscillator rows that stay pending.

## Failure

With the offset on the filtered nbias, the vco bench at ss (1.71 V) gave `kvco_min_mhz_per_v` of 162 at −40 °C and 172 at 125 °C (schematic), while tt and ff stayed above 240 MHz/V.

## Cause

The sum of V-to-I and offset is larger at ss for the same frequency, so the V-to-I share and with it the gain is smaller. In the final runs the least gain sits at the top of the window in the slowest bands at 125 °C (186 MHz/V for band 7 at 1.2 V, against 228 MHz/V at 0.5 V).

## Attempts

1. V-to-I W = 50, about 21 kΩ: 162 and 172 MHz/V at ss.
2. About 17 kΩ (l = 16): 181 and 188 MHz/V, with ff at most 396 MHz/V.
3. V-to-I widened to W = 100 so that it conducts further below 0.5 V: 202 MHz/V at −40 °C and 186.5 MHz/V at 125 °C, with ff at most 387 MHz/V.

## Fix

Not found. A larger V-to-I share would lift ss but takes ff toward 450 MHz/V, so the spread between the corners has to shrink first, which needs the same change to the stages as the supply pushing.
