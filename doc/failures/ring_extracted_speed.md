# The drawn ring runs at about half its schematic's speed

## Failure

Extracted (capacitance only) and simulated in the ring's sweep deck at tt, the drawn ring gives 553 MHz on band 0 at the mid tap (0.85 V), where the schematic without wire estimates gives 1027 MHz and the schematic with its estimates gave 858 MHz. Band 0 reaches only 634 MHz at the top of the window (1.2 V) and 734 MHz with vctrl at the supply, so no band reaches 750 MHz at tt, and none at ss (band 0 gives 419 to 532 MHz over the window at 125 °C) or at ff and −40 °C (band 0 gives 510 to 747 MHz). These figures come from `ringsim.sweep` on the joined netlist of `make ring`, outside sign-off.

## Cause

Every ring node carries 59 fF of wiring where the schematic carried an estimate of 12 fF (see the layout page). The stage's own strips and trunks give about 21 fF, the bank and buffer about 10 fF, and the tracks and stubs the rest. With the node's device load of roughly 75 fF (the next stage's switch gates, the own switch drains, latch, buffer and bank), the node's load grows by about a half, and the starving current, which the power budget holds, stays the same.

## Attempts

Each attempt was run on the joined netlist of the drawn ring with the named devices scaled in the netlist, so the wiring of larger devices is not in these figures. Frequencies are band 0 and band 7 at vctrl 0.5 and 1.2 V.

| Attempt | tt, 25 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, −40 °C | Result |
|---|---|---|---|---|
| 1. Track pitch 2 µm in place of 1 µm (layout) | node wiring 55.8 fF against 59.0 fF | | | too small a gain to matter |
| 2. Starving source and sink 1.6 times wider | band 0 701 to 897, band 7 547 to 709 | band 0 615 to 730 | not run | ss misses 750 MHz |
| 3. Starving devices 2.0 times wider | band 0 866 to 1053, band 7 678 to 835; 13.1 mW at 757 MHz | band 0 738 to 844 | band 7 812 to 1068 | ff misses 720 MHz; power over 12 mW |
| 4. Starving devices 2.2 times, bank capacitors 1.6 times | band 7 651 to 787 | band 0 792 to 891, band 7 522 to 596 | band 7 798 to 1029 | ff misses 720 MHz |
| 5. Starving devices 2.6 times, bank capacitors 2.0 times | band 7 659 to 780 | band 0 849 to 942, band 7 519 to 585 | band 7 821 to 1032 | ff misses 720 MHz |

More current restores the speed, but the slowest band at the bottom of the window runs 1.58 times faster at ff and −40 °C than at ss and 125 °C, and one bank cannot hold that spread with the window on top of it, even at twice its capacitance. At the current that brings ss to 750 MHz the ring takes 13.1 mW at tt against its 12 mW budget.

## Fix

Not found yet. The next round needs three things together: a coarse current range ahead of the bank, which the calibration sets once, so that the bank holds only the spread left after it (the same step that `ring_stage_starved.md` names for the oscillator rows); switches and a buffer input sized for the starving current rather than far above it, which takes the device share of the node load down and with it the current for 750 MHz; and a shorter node path, the bank row no wider than the stage row and the stubs no longer than the bundle. Until then every row that lists the ring stands in `signoff/pending` with its extracted figure or with the bench's failure.
