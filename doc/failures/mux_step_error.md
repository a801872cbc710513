# Mux steps off by up to 40 ps

## Failure

The first cut of `cells/mux.spice` gated each phase with a NAND2, combined the five gates with a NAND3, a NAND2 and a NOR2, and made the 2:1 mux an OR-AND-invert gate driven by the inverted even and odd outputs. In the `muxsweep` bench at tt (schematic, ten phases at 750 MHz through kit buffers, 114 single steps) every step was taken and every fb period held 30 edges, but the stepped clk_div periods ran from T − 165 ps to T − 94 ps for forward steps and from T + 89 ps to T + 161 ps for backward steps, against T ∓ 133 ps. Periods without a step moved by up to 27 ps in the cycle where the idle code changed.

## Cause

The paths from the ten phases to clk_div were not alike. p0, p2 and p4 passed a NAND3 and p6 and p8 a NAND2, each at a different place in its stack, and the OR-AND-invert gate put the even input next to the output and the odd input next to ground. Even and odd steps therefore alternated between about −163 ps and −110 ps. The idle input also reached the internal nodes of the OR-AND-invert stacks, so a glitch of the idle mux while its code changed moved the active edge.

## Fix

Each 5:1 mux is now five equal tristate inverters on one node, so every phase passes the same devices. The 2:1 mux took two more attempts, described in `mux_select_race.md`. With the final 2:1 mux the same bench gave a largest step error of 1.7 ps at tt and 2.4 ps at ss on five arrivals, and the periods without a step stayed within 3.6 ps.
