# Step logic stayed unknown in the loop when rstb started low

## Failure

The first behavioural loop (`benches/loop_behav.sp`, tt) held rstb low from time zero and released it at 3 ns, before the first tick. The loop locked at 750 MHz instead of 748.2 MHz, and an event print of the d_cosim outputs showed se, so and odd_req never leaving 0. The same Icarus build stepped as expected when tick rose once while rstb was still low.

## Cause

Every flop of `loop_logic` resets on `negedge rst_n` or on a tick edge while rst_n is low. A rst_n that is low from the start of the Icarus run has no falling edge, and in a pure Icarus testbench with `rst_n = 0` at time zero the reset synchroniser, the modulator and the step controller stayed at X after release. The transistor divider holds tick still while rstb is low, so in the transistor loop no tick edge arrives during reset either.

## Fix

The loop benches open rstb high and pull it low at 1 ns, so the logic sees a falling rst_n, then release it at 3 ns (behavioural) or 5 ns (transistors). With that reset the behavioural loop stepped and settled at 748.19 MHz. The RTL still relies on the edge, so a reset that starts low leaves it unknown in simulation. That is a matter for the logic and its Icarus reset test (reset asserted from time zero with tick held).
