# Correction sign count at the zero crossing

## Failure

In a whole `signoff run` on commit a02eff2 (taps held at 0.70, 0.85 and 1.00 V, before the cascoded bias core), `loop_correction` read 1 at ff, where it had read 0. The ten transistor cycles at ff, with the logic's steps taken out, ran 4.989, 4.650, 4.084, 3.392, 2.682, 2.012, 1.421, 0.905, 0.462, 0.120 and −0.159 ns.

## Cause

The loop is right, and the count is not about the sign of the correction here. The phase error crosses zero in the tenth cycle, as a type-II loop with a crossover near 720 kHz and its zero at 81 kHz does about nine reference cycles after a 5 ns step, and the count takes any cycle whose error grows in size while the one before lies above 0.1 ns. With the taps on the ladder's vtop the pump current at ff is about 5 % lower than with the ladder on vdd, so the crossover fell from 760 to 722 kHz and the sample before the crossing moved from −0.009 ns (below the floor) to 0.120 ns (above it). In the run of cc071c9 the same crossing had fallen just below the floor.

## Fix

None was made to the row or its count. With the cascoded bias core (commit 1e4c9a0) the lock point at ff moved from 0.592 to 0.633 V and the row reads 0 again (`signoff sim signoff/isospan.toml loop --corner ff -j 1`). The count stays sensitive to where the crossing falls, so a loop whose crossing lands above the floor in the tenth cycle reads 1 without any wrong-sign correction.
