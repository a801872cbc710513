# Transistor loop rejected for backward steps of the logic co-simulation

## Failure

A 4 µs run of the whole transistor loop at tt (`benches/loop.py` deck, reltol 3e-3, xtrtol 7) finished its transient and wrote its data, but the bench stopped with a failed simulation. The ngspice log held 55 lines `Error: time reversal (a->b) in Icarus Shim VPI!`, each next to `XSPICE time is behind vtime` for the `logic_cosim` instance. The steps back were 2 to 7 ps.

## Cause

The d_cosim instance passes each tick edge to Icarus at the time of the analog step that carries it. When ngspice then rejects that step and retries a shorter one, the edge arrives again a few ps earlier than the time Icarus has reached, and the shim reports it. The logic acts on the next divider cycle, so a tick edge taken a few ps late changes no select. The generic `Error:` check and `logic_build.check_log` both treat the line as a failed run.

## Fix

`loop.py` reads the log itself. It counts the backward steps, prints their number and the largest, and fails the run when one exceeds 20 ps (a sixth of a phase step). Every other `Error:` line and every marker of `logic_build.check_log` still fails the run. A 70 ns run with trtol at 1 showed no backward step, so the count grows with the rejected steps that xtrtol 7 allows.
