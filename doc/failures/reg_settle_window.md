# Settle window too short at ss

## Failure

With 260 ns from the start of each run, the reg bench at ss and 125 °C stopped with "vring moved 167.5 uV between its last two spans at 1.71 V, not settled", against 60 µV allowed. At tt the same check read 25.5 µV.

## Cause

At ss and 125 °C the loop's crossover falls to about 2.4 to 2.9 MHz, so the recovery from the ring's start takes about twice as long as at tt.

## Fix

Settled runs last 400 ns before the two spans of 24 ring periods. The check stays, so a corner where the loop is slower still fails rather than reads a moving vring.
