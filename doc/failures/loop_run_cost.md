# Transistor loop too slow for the loop bench's time limit

## Failure

The whole transistor loop at tt (every block as transistors, the step logic in d_cosim, `benches/loop.py`) cost about 20 to 23 CPU minutes for each microsecond of simulated time on this machine. The first 4 µs run took 78 CPU minutes and had not met the lock rule when it ended, with the phase error still decaying through 1 ns. The plan allowed about 3.3 CPU minutes a microsecond (6 µs in 20 minutes), so a 6 µs lock run comes to about two hours against the bench's 60-minute limit.

## Cause

The flattened deck holds about 4,500 circuit equations and some 750 MOSFETs on the kit's models. At a maximum step of T/50 the run needs about 40 time points a nanosecond and takes about five Newton iterations for each, and device evaluation is three quarters of the time. A trial of 30 ns showed that the logic co-simulation adds no time points. Doubling the maximum step did not shorten the run. Device bypass gave a false operating point (see the note on bypass). The KLU solver cut the analysis time of a 100 ns trial by about a quarter.

The lock itself was slowed by a lost first reference edge (see the note on the fall of vctrl at the start of the loop) and by the presets. The ring alone, as the preset search measures it, and the ring inside the loop differ by 0.5 to 1.6 % in frequency, which puts the preset vctrl 12 to 36 mV off, and the filter carries that error off with R·C1 of about 2.6 µs.

## Fix

The loop bench now makes the two runs that stand in for the whole loop. The settling run keeps bias, PFD, pump and filter on transistors and replaces the ring, mux and divider by XSPICE models fitted at the corner, so 6 µs cost about 3.5 CPU minutes at tt. The transistor run keeps every block on transistors for ten reference cycles from lock. The presets of both come from the loop deck itself: two 60 ns runs with the reference and rstb held low give the lock voltage, which at tt lay 18.6 mV above the ring bench's (0.8438 V against 0.8252 V). `make loop` keeps the whole run, from the deck's lock voltage less the charge of the 5 ns lead, outside CI.
