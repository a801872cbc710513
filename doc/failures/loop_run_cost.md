# Transistor loop too slow for the loop bench's time limit

## Failure

The whole transistor loop at tt (every block as transistors, the step logic in d_cosim, `benches/loop.py`) cost about 20 to 23 CPU minutes for each microsecond of simulated time on this machine. The first 4 µs run took 78 CPU minutes and had not met the lock rule when it ended, with the phase error still decaying through 1 ns. The plan allowed about 3.3 CPU minutes a microsecond (6 µs in 20 minutes), so a 6 µs lock run comes to about two hours against the bench's 60-minute limit.

## Cause

The flattened deck holds about 4,500 circuit equations and some 750 MOSFETs on the kit's models. At a maximum step of T/50 the run needs about 40 time points a nanosecond and takes about five Newton iterations for each, and device evaluation is three quarters of the time. A trial of 30 ns showed that the logic co-simulation adds no time points. Doubling the maximum step did not shorten the run. Device bypass gave a false operating point (see the note on bypass). The KLU solver cut the analysis time of a 100 ns trial by about a quarter.

The lock itself was slowed by a lost first reference edge (see the note on the fall of vctrl at the start of the loop) and by the presets. The ring alone, as the preset search measures it, and the ring inside the loop differ by 0.5 to 1.6 % in frequency, which puts the preset vctrl 12 to 36 mV off, and the filter carries that error off with R·C1 of about 2.6 µs.

## Fix

Not fixed yet. The loop bench in sign-off now runs ten reference cycles of the whole transistor loop at every corner (`--stop-us 0.4`) and prints the phase error at the start and at the end and the change of vctrl, without a lock time. The 6 µs lock run is `make loop` (bench `loop_full`), with KLU. The rows on lock and power stay pending until either the deck runs fast enough or the two-run substitute of the specification (a settling run with behavioural oscillator and dividers fitted at the corner, and ten transistor cycles started in lock) is built. A preset search that measures the ring with the mux as its load should bring the preset within a few millivolts.
