# Step logic left unknown by a reset held from time zero

## Failure

With tick held low until after rstb rose (20 ns, first tick edge at 30 ns), as the transistor divider does during reset, the co-simulation test deck kept se, so and odd_req at 0 V for the whole run. The logic never stepped, and the test failed on the fifth tick edge after release (odd_req 0 where the reference logic had stepped to p9). With tick running during reset the same build stepped as expected.

## Cause

The Icarus shim of d_cosim sets every input to 0 when the simulation starts, before any flop process waits for an edge, and afterwards passes only changes. A rstb held low from time zero therefore gives rst_n no falling edge, and with no tick edge during reset no flop is ever reset. The flops stay unknown after release. The shim also reports an output only when it changes, so the unknown outputs looked like clean lows in the analog domain.

## Fix

The d_cosim top is now `logic_cosim_top` (`benches/logic_cosim_top.sv`), which holds loop_logic's rst_n high for the first picosecond. The falling edge at 1 ps resets every flop as the low level would. loop_logic and its modules keep no initial block. The co-simulation test deck now holds tick still through a reset that starts at time zero, and passes.

A reset that is never asserted, with rstb high from time zero, gives rst_n no falling edge either, so that top would still leave the logic unknown. The top now pulls the logic's reset low from 1 ps to 2 ns whatever rstb does, and rstb takes over after the pulse. The co-simulation test runs both cases, rstb held low through the first ticks and rstb high from time zero, and checks the selects and the k log against the reference logic.
