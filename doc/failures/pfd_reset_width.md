# PFD reset pulse too long at ss

## Failure

The first cut of `cells/pfd.spice` delayed its reset through a NAND and three inverters, the first two of them with 0.3 µm channels. With ref and fb aligned, 10 fF on each output and a kit buffer on each input, the up and dn pulses were 448 ps at tt, 590 ps at ss (1.71 V, 125 °C) and 351 ps at ff (1.89 V, −40 °C). The ss figure is past the 500 ps upper limit of the reset pulse. The run was a schematic transient of the PFD alone.

## Cause

The reset loop already holds five stages without any added delay: the NAND, the reset driver, the arm node of each flop, its evaluate node and the state inverter. The added inverters put it near 450 ps at tt. The pulse width scales with gate delay, which grows by about 1.35 from tt to ss and shrinks by about 0.8 from tt to ff, so a design at 450 ps at tt cannot fit 150 to 500 ps at both ends.

## Fix

The added delay was removed, leaving the NAND and one inverter that drives the reset gates of both flops, so the loop's own stages set the width. The PFD alone then gave 256 ps at tt, 340 ps at ss and 206 ps at ff. With the output drivers resized and the pump as load, the pump bench (schematic) printed `reset_ps` of 260 ps at tt, 344 ps at ss and 219 ps at ff, 255 and 271 ps at tt at −40 and 125 °C, and 341 ps at ss at −40 °C. A transient of the PFD driving the pump at ff, 1.71 V and 125 °C gave 257 ps.
