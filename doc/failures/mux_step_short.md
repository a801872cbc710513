# Stepped periods short at ss and −40 °C

## Failure

The `muxsweep` bench at ss and −40 °C (schematic, ten phases at 750 MHz and a duty of 0.55 through kit buffers, 24 steps over 114 select changes, largest time step T/75) gave `step_error_ps` 4.07 against 4 ps. Every stepped period was short, forward steps by 0.6 to 4.1 ps and backward steps by 0.1 to 2.4 ps, and the five other corner and temperature runs gave 2.08 to 2.92 ps.

## Cause

Two causes added up. The first was numerical. The first 95 ns of the same deck at a largest step of T/300 gave forward steps of −1.7 to −3.0 ps, and the T/75 run differed from it by up to 1.1 ps on single steps, with either sign. A cubic crossing interpolation moved no figure by more than 0.15 ps, so the error was in the waveform and not in the reading of it. T/75 is not a whole fraction of the T/10 phase spacing, and the PWL corners of `odd_req` and the code bits cut the step and shifted the grid at every select change, so each path met the time grid at its own point of its edge.

The second was in the circuit. The 2:1 mux NAND2 gates had the select device next to the output. While a gate is not picked, its phase empties the inner node, and once it is picked that node charges through the select device as a source follower. At the first edge after a step the node was still short of its settled level, so the new path was faster than on every later edge. A forward step gives the node the shortest time, which is why forward steps were worse than backward ones, and the two parities alternated between about −1.9 and −3.0 ps at T/300.

## Fix

The NAND2 inputs of the 2:1 mux are swapped, so the select device sits next to ground and empties the inner node as soon as `sel` changes. At T/300 the same six steps then read −0.7 to −1.0 ps with no alternation between parities.

The sweep now steps at T/60, a whole fraction of the phase spacing, and drives `odd_req` and the code bits with tanh edges that set no breakpoints. Every phase edge then meets the grid at the same point, and the six steps read within 0.2 ps of the T/300 run, with 22 % fewer time points and 15 % fewer Newton iterations than at T/75.

With both changes and the sizing in `mux_retime_select_load.md`, the six `muxsweep` runs (schematic, tt, ss and ff at −40 and 125 °C) gave step errors of 1.51 to 2.14 ps, the largest at ss and 125 °C, and period movements of 1.06 to 1.71 ps.
