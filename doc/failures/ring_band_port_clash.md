# Ring nodes shorted to the band code

## Failure

The first netlist of `cells/ring.spice` named the complement ring nodes b0 to b4. Inside the subcircuit b0, b1 and b2 are also the band code ports, so three ring nodes were tied to the code drivers through the bench's 1 kΩ source resistors. The first tt sweep returned NaN at most points and the operating point showed 0.36 mA in each code source.

## Cause

A name clash between an internal net and a port. ngspice merges them without a message, and it only warns when an `.ic` names a node that does not exist.

## Fix

The ring nodes are now t0 to t4 (true) and c0 to c4 (complement). `benches/ringsim.py` treats the warnings "IC on non-existent node" and "is not a valid ... instance line" as failures, so a renamed start-up node or a garbled device line stops the bench instead of passing silently. `tests/test_ringsim.py` covers both.
