# Band search started before the bias filter settled

## Failure

The ring's offset devices take their gates from nbf, which follows nbias through the 2 kHz bias filter. The sequencer waited 10,000 reference cycles (400 µs) after reset before its first band count. With the doubled references and the long offset mirror the filter's time constant is about 86 µs (AC run of the bias cell and ring at tt), so at the first count nbf still lay about 0.7 % (5.5 mV) below its final value. The ring moves by about 3.2 GHz/V with nbf (noise bench at tt), which puts the first band counts some 17 MHz low, a third of a band step, and the search could keep a band one step too slow. No bench showed it, because the model and the logic bench start the oscillator at its settled frequency.

## Cause

400 µs is 4.7 time constants. The plan's figure of some 400 µs for a 2 kHz pole settles the filter to within a percent, but the ring's sensitivity to nbf turns that percent into a share of a band step.

## Fix

`BIAS_CYCLES` is now 16,000 (640 µs, 7.4 time constants), which leaves about 0.5 mV on nbf and about 1.5 MHz on the ring at the first count. Calibration then ends about 240 µs later than before, near 965 µs after reset at tt in the logic bench.
