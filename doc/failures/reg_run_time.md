# reg bench over its CPU aim

## Failure

The reg bench was aimed at about 5 CPU minutes a corner. In the run of commit 9fdc10b it took 393 CPU seconds at tt, 463 at ss and 125 °C, 466 at ss and −40 °C and 510 at ff, as the bench prints them for its simulator, and 545 at the crossing ff_hot_low, where the band search ran two decisions settled.

## Cause

At tt the bench simulates about 3.8 µs of the extracted ring at about 0.11 CPU seconds a nanosecond. The two loop-gain runs take about half of it (967 ns each, 300 ns of settling and a 667 ns window for whole periods of the 1.5 MHz tone step), and the three settled runs at the operating point about a third (464 ns each). At ss the headroom adds a settled run at each side of the fall, and at ff the operating point takes two settled corrections. The tone step was lowered from 2.5 MHz because the crossover falls to 2.4 MHz at ss (`reg_tone_set.md`), and the settling from 260 ns grew to 400 ns because the loop is slow there (`reg_settle_window.md`).

## Fix

Not made. Where the heaviest point of the window is the operating point (band 0 at 1.2 V at tt and ss today), the loop-gain run could also serve as the settled run at the corner's supply, since the tones average to zero over the window, which would save one settled run. Each run stays within the bench's 20-minute limit in `signoff/isospan.toml`, at about 9 minutes of wall time with two runs side by side.
