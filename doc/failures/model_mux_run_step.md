# Model mux run cannot take a coarser time step

## Failure

The mux run of the model bench (`benches/model_mux.py`, ten forward steps through mux and div30, 165 ns at a maximum step of T/50) takes about three quarters of each mismatch sample's time, so the 20 samples cost about 76 CPU minutes of the sign-off check. Three ways to make it cheaper were tried on the decks of the whole run of 4fc72ea, run again with ngspice alone, and judged against the stepped period errors and mux path delays of the same deck unchanged:

| Change | CPU | Step error at tt | Largest move of a stepped period | Largest move of a path delay |
|---|---|---|---|---|
| maximum step T/25 | 82 s against 107 s | 0.302 to 1.815 ps | 2.03 ps at tt, 7.40 ps in a sample | 1.28 ps at tt, 5.44 ps in a sample |
| reltol 3e-3 | 91 to 100 s against 89 to 107 s | 0.302 to 0.294 ps | 0.16 ps over tt and three samples | 0.09 ps |

The samples run with ngspice alone drew other mismatch than signoff's runs with the same header (15.7 ps step error against 23.6 ps in sample 1), so each change was compared with the unchanged deck run the same way.

## Cause

The ten phases and their kit buffers switch every T/20, so the time step is set by the edges nearly everywhere and a run of T/50 already spends most of its points on them. A step of T/25 leaves too few points on each clk_div edge for the crossings to hold to a tenth of a picosecond. With the step fixed by the edges, the Newton iterations that a looser reltol saves are few, and the CPU time moved less than it did between runs of the same deck at different machine loads.

## Fix

None taken. The mux run keeps its step of T/50 and the default reltol, and the sample figures are unchanged. The sign-off time was cut instead by running the model and loop benches' independent simulations side by side, and by sweeping only the kept band in the loop bench's model fit.
