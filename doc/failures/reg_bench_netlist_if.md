# One reg deck for both loads

## Failure

The first reg deck held the drawn ring and the start-up run's resistor in one file, chosen by a netlist `.if (ring == 1)` on a parameter of the run file. ngspice 45 then stopped before the analysis with "Undefined parameter [rrdl]" and many like it from the kit's device files. A bare `.if (1)` gave the same errors.

## Cause

Not traced further. With any `.if` in the input, ngspice no longer resolves the parameters that the kit's device files define for themselves, so a netlist conditional can't be used with this kit.

## Fix

The start-up circuit, which has the resistor in place of the ring, is its own deck (`benches/reg_start.sp`), beside the ring deck (`benches/reg.sp`), and neither uses `.if`.
