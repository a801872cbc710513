# Loop-gain tones above the crossover at ss

## Failure

The first tone set of the reg bench was 2.5, 5, 7.5, 12.5 and 20 MHz in a 400 ns window. At ss and 125 °C with the ring at its heaviest (band 0 at 1.2 V), the loop gain read 0.944 at 2.5 MHz, so no pair of tones bracketed the crossover and the run failed.

## Cause

The crossover was taken as about 5 MHz from the tt runs (5.05 MHz lightest, 4.58 MHz heaviest). At ss and 125 °C the error amplifier's transconductance is lower and the crossover lies near 2.4 MHz with the heaviest ring.

## Fix

The tones are 1.5, 3, 4.5, 7.5 and 12 MHz, whole multiples of 1.5 MHz in a 667 ns window. A crossover outside them still fails the run.

At the crossing ss_rc_low (commit b972ccd) the loop gain with the lightest ring was 0.752 at 1.5 MHz, so the crossover lies below these tones too and that run fails. Tones a step of 0.75 MHz apart would cover it, at the cost of a 1.33 µs window in each loop-gain run, and were not tried.
