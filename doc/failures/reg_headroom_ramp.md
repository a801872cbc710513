# Headroom read from a ramp that was not slow

## Failure

The first reg bench held vdd at 1.71 V for 400 ns with the ring at its heaviest (band 0 at 1.2 V), then ramped it to 1.40 V in 800 ns, 0.39 mV/ns, and took the supply at which vring's mean over a ring period fell 1 % below its value at 1.71 V. At ss and 125 °C that gave 1.6812 V, a headroom of 28.8 mV against the row's 50 mV. A DC sweep of the regulator with a resistor drawing the ring's 5.3 mA held vring within 1 % down to about 1.57 V.

## Cause

The Miller capacitor ties the pass device's gate to vring, so a fall of vdd faster than the loop can follow takes the gate drive with it, and the loop, which crosses over near 2.4 MHz there, catches up only after a lag. At 0.39 mV/ns half of vdd's fall reached vring in the first 74 ns of the ramp, so the figure measured the ramp, not the headroom.

## Fix

The headroom is now read from settled runs at fixed supplies. A DC sweep with a resistor drawing the ring's current at 1.71 V predicts the supply of the 1 % fall, settled ring runs 5 mV either side of it, stepped out by 10 mV until they bracket the fall, give the figure by linear interpolation. Near the fall the loop recovers slowly from the ring's start, so a run there may still rise by up to 1 mV between its last two spans. That reads vring low and the headroom short, on the safe side.
