# 2:1 mux select change during the output's fall

## Failure

The second cut of `cells/mux.spice` made the 2:1 mux a pair of tristate inverters on one node, driven by the inverted 5:1 outputs. In the `muxsweep` bench at tt (schematic, 750 MHz, 114 steps) every step was taken, but the low time before each even-to-odd forward step was 464 ps, 0.348 T, against 0.4 T at the duty of the phases, and `pulse_min_t` missed its 0.35 limit. The odd-to-even steps gave 528 ps.

A pair of series nfets on the two inputs was then added to hold the node low while both phases were low. The low times came back to 0.43 T at tt, but at ss (1.71 V, 125 °C) the clk_div edge after each idle code change moved by up to 17 ps, and forward steps came out 7 ps long.

## Cause

NOR(even, odd) rose about 100 ps after the later phase fell, and the flip-flop turned the old tristate off 35 ps later, while the shared node was still falling. The new tristate was enabled another 40 ps after that, so the node floated half way and its fall stalled. The hold-down nfets removed the stall but put the idle phase on the output node: whether they were on at the active rising edge depended on the level of the idle phase at that moment, which changes with every step and every idle code change.

## Fix

The 2:1 mux is now an AND-OR of two equal NAND2 gates, each with the select device next to its output and the phase device next to ground, followed by two NAND2 with swapped inputs. While both phases are low both NAND2 outputs are pulled high by their own phase input, whatever the select does, so the select can change at any point in the window. The unselected NAND2 holds its output high through its select device and the idle phase moves only its inner node. NOR(even, odd) is fed from its own inverters so that the 2:1 inputs see a load that does not depend on the other phase. On five arrivals the step error was 1.7 ps at tt and 2.4 ps at ss, with no period outside T ∓ 3.6 ps between steps.
