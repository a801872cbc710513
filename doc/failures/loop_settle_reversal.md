# Settling run rejected for a backward step of the logic co-simulation

## Failure

The first settling run of the loop bench at tt (6 µs, transistor bias, PFD, pump and filter with the fitted oscillator and dividers) finished its transient, but the bench stopped with `the logic co-simulation stepped back 25.5 ps`. The log held a single `time reversal` line of the Icarus shim at 295 ns. The ten transistor cycles of the same bench had passed their count check.

## Cause

The settling deck allows time steps of up to 200 ps, because its oscillator and dividers are event models. When ngspice rejects a step after a tick event has reached Icarus, the retried step can lie further back than in the transistor deck, whose steps are at most 26 ps. The bound of 20 ps was chosen for the transistor deck. A tick taken 25 ps late changes no select, since the logic acts a divider cycle later and the mux window is about 530 ps.

## Fix

The settling run first allowed backward steps of up to 100 ps. At ff the next settling run then stopped on a step of 124.3 ps, after its ten transistor cycles had passed. The bound now is 500 ps, a tenth of the four VCO cycles (about 5 ns) from a tick edge to the strobe that captures odd_req, so a select that leaves Icarus that much late is still captured in its own cycle. In its place the bench checks the k log that the co-simulation top writes: every entry must follow the modulator's sequence and lie one reference period after the one before, within 3 ns. A tick lost or doubled at a reversal moves the entries by a tick period (13 ns) and fails the run. The transistor run keeps its 20 ps bound and checks its k log the same way.
