# Cold start at ff ends in cal_fail on the drawn ring

## Failure

The logic bench's case `cold_start_ff` ends in cal_fail on the model fitted to the resized drawn ring (whole sign-off run of this round, row `logic_bench`). The search keeps band 7, the slowest, and counts it at 889 MHz at the mid tap, 18.5 % above 750 MHz. The band search accepts a band only within 46 counts of 768 (6 %), so the sequencer stops in FAIL with the loop open. The loop bench, which starts from preset codes, locks on the same band at 0.59 V in 0.36 µs, so the band can hold lock and only the calibration rejects it.

## Cause

To cover 720 to 780 MHz at ss and ff with one starving width, the drawn ring's V-to-I was made steeper (see the failure note on the drawn ring's speed). At ff and −40 °C the gain at lock is 480 MHz/V, so the 750 MHz point of band 7 lies 0.30 V below the mid tap. A window of 6 % at the mid tap holds a band whose lock point is within about 0.1 V of it at that gain. On the schematic ring band 7 at ff lay within the window.

## Fix

Not made in this round. The coarse range of the next round slows the ring at ff, so that the chosen band sits near 750 MHz at the mid tap again. The other way is to judge a band's reach after the low and high tap counts, which give its gain, rather than by its error at the mid tap alone. The row `logic_bench` and the lock detector's fault, which that row judges, stand in `signoff/pending` until then.
