# Settling run stalled at ff

The settling run at ff stopped at 4.867 µs with ngspice's "Timestep too small", every time it was run. The step asked for at that point was 2.5e-22 s, and the last accepted point was the start of a falling ramp of p0, the `dac_bridge` output of the oscillator model's first phase. The node named in the message, `vref#branch`, only carried the largest error estimate, and no reference breakpoint lies near 4.867 µs.

A run of the same deck to 4.77 µs showed 16 clusters of sub-femtosecond steps, each doubling from about 1e-17 s, and every one started on a p0 ramp. They recur about every 280 ns, which is seven reference cycles, the period over which the step pattern for k = 0.72 nearly repeats. The bridge posts a breakpoint at each of its input events, and the step after a breakpoint is a tenth of the gap to the next one. The p0 breakpoint most likely met another event of the same fast edge within a few units of rounding, and at 4.867 µs the gap fell below the minimum step.

p0 is not needed in the analog domain, since nothing on transistors reads it. The settling deck now keeps it digital, and ngspice writes its events to a file after the run, from which the lock rule reads the VCO edges. The same deck without the p0 bridge passed 4.9 µs with no step below 59 fs, and reached 4.87 µs in 141 s of analysis instead of 225 s. fb keeps its bridge, because the PFD needs it.

The earlier fix ran the deck a second time with a 170 ps largest step. It could never serve under sign-off, since the bench printed the first attempt's error and sign-off voids every figure of a run whose output reports a simulator error. The retry has been removed.
