# The drawn ring runs at about half its schematic's speed

## Failure

Extracted (capacitance only) and simulated in the ring's sweep deck at tt, the drawn ring gives 553 MHz on band 0 at the mid tap (0.85 V), where the schematic without wire estimates gives 1027 MHz and the schematic with its estimates gave 858 MHz. Band 0 reaches only 634 MHz at the top of the window (1.2 V) and 734 MHz with vctrl at the supply, so no band reaches 750 MHz at tt, and none at ss (band 0 gives 419 to 532 MHz over the window at 125 °C) or at ff and −40 °C (band 0 gives 510 to 747 MHz). These figures come from `ringsim.sweep` on the joined netlist of `make ring`, outside sign-off.

## Cause

Every ring node carries 59 fF of wiring where the schematic carried an estimate of 12 fF (see the layout page). The stage's own strips and trunks give about 21 fF, the bank and buffer about 10 fF, and the tracks and stubs the rest. With the node's device load of roughly 75 fF (the next stage's switch gates, the own switch drains, latch, buffer and bank), the node's load grows by about a half, and the starving current, which the power budget holds, stays the same.

## Attempts

Attempts 2 to 5 were run on the joined netlist of the drawn ring with the named devices scaled in the netlist, so the wiring of larger devices is not in their figures. Attempt 6 was drawn, extracted and run in the same sweep deck. Frequencies are band 0 and band 7 at vctrl 0.5 and 1.2 V.

| Attempt | tt, 25 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, −40 °C | Result |
|---|---|---|---|---|
| 1. Track pitch 2 µm in place of 1 µm (layout) | node wiring 55.8 fF against 59.0 fF | | | too small a gain to matter |
| 2. Starving source and sink 1.6 times wider | band 0 701 to 897, band 7 547 to 709 | band 0 615 to 730 | not run | ss misses 750 MHz |
| 3. Starving devices 2.0 times wider | band 0 866 to 1053, band 7 678 to 835; 13.1 mW at 757 MHz | band 0 738 to 844 | band 7 812 to 1068 | ff misses 720 MHz; power over 12 mW |
| 4. Starving devices 2.2 times, bank capacitors 1.6 times | band 7 651 to 787 | band 0 792 to 891, band 7 522 to 596 | band 7 798 to 1029 | ff misses 720 MHz |
| 5. Starving devices 2.6 times, bank capacitors 2.0 times | band 7 659 to 780 | band 0 849 to 942, band 7 519 to 585 | band 7 821 to 1032 | ff misses 720 MHz |
| 6. Drawn: starving devices 1.736 times, references at three quarters of their units (layout) | band 0 776 to 964, band 7 606 to 764; 11.54 mW at 750 MHz | band 0 666 to 775 | band 7 724 to 972 | locks at 750 MHz at the three sign-off corners; cover missed by 4 to 5 MHz at ss and ff |

More current restores the speed, but the slowest band at the bottom of the window runs 1.58 times faster at ff and −40 °C than at ss and 125 °C, and one bank cannot hold that spread with the window on top of it, even at twice its capacitance. At the current that brings ss to 750 MHz the ring takes 13.1 mW at tt against its 12 mW budget.

Attempt 6 is drawn. Its starving width was chosen by netlist edits on the joined netlist of the first layout, with the references already at three quarters of their units and every corner with its own resistors and capacitors, in the sweep deck of `benches/ringsim.py` (bands 0, 3 and 7, the others interpolated with 1/f linear in the code). The table gives the cover margin in MHz at each corner for a starving width K times the first. K was set for the largest value of the smaller margin at ss (1.71 V, 125 °C) and at ff (1.89 V, −40 °C).

| K | ss, 125 °C | ss, −40 °C | ff, −40 °C | ff, 125 °C | tt, 25 °C |
|---|---|---|---|---|---|
| 1.65 | −18.3 | +4.6 | +26.0 | −47.7 | +50.9 |
| 1.70 | −4.4 | +19.3 | +5.9 | −67.1 | +56.2 |
| 1.75 | +8.9 | +33.3 | −14.1 | −86.1 | +44.9 |

The two margins cross at K = 1.715, where both are about −0.3 MHz. Drawn at that width, the ring gave −9.9 MHz at ss and +4.0 MHz at ff, because the taller stage adds about 1.7 fF to every node and slows band 0 at ss by 1.2 % and band 7 at ff by 0.6 %. The layout was therefore drawn again at K = 1.736 (fingers of 15.93 and 6.34 µm), which gives −4.5 MHz at ss and −4.3 MHz at ff in the same sweep. The study of the drawn ring's range used the corner passives as well: its run 5 (K = 1.8) comes out within 3 MHz of its table with them, whereas without them band 0 at ss reaches 836 MHz at 1.2 V in place of 802 MHz and band 7 at ff falls to 605 MHz at 0.5 V in place of 754 MHz.

The vco bench on the drawn ring of attempt 6 (`signoff sim signoff/isospan.toml vco --corner C --samples 0 -j 2`, extracted) gives these figures:

| Corner, temperature | Band | Cover margin (MHz) | Overlap (MHz) | Hold margin (V) | Gain at lock (MHz/V) | Band step (%) | Pushing (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 5 | +51.9 | 149.0 | 0.078 | 261.0 | 3.89 | +346.2 |
| tt, 125 °C | 4 | +33.6 | 105.4 | 0.121 | 198.5 | 3.69 | +278.0 |
| ss, −40 °C | 0 | +17.9 | 82.3 | 0.067 | 177.9 | 4.83 | +374.9 |
| ss, 125 °C | 0 | −4.9 | 71.8 | 0.078 | 138.1 | 4.54 | +298.9 |
| ff, −40 °C | 7 | −4.0 | 229.6 | −0.259 | 383.2 | 3.23 | −61.8 |
| ff, 125 °C | 7 | −74.6 | 125.8 | −0.255 | none | 3.03 | none |

The loop can lock at 750 MHz at tt, at ss and 125 °C (band 0 reaches 775.1 MHz at 1.2 V) and at ff and −40 °C (band 7 falls to 724.0 MHz at 0.5 V). At ff and 125 °C band 7 runs at 795 MHz at 0.5 V, so no band reaches 750 MHz there and the bench fails, and the hold margin at ff and −40 °C fails with it. The least gain is 94.8 MHz/V at ss and 125 °C, and the pushing of the extracted ring is positive and far outside ±50 MHz/V at tt and ss. The ring bench at tt (`signoff sim signoff/ring.toml ring --corner tt --samples 0`) keeps band 5 at 0.893 V and gives 750.3 MHz, a spacing error of 4.36 ps, a duty of 0.502 and 11.54 mW, so the references stay at three quarters.

## Fix

Not found yet. Attempt 6 stands until then: the loop can lock at the three sign-off corners, but the cover is missed by 4 to 5 MHz at ss and ff, and ff at 125 °C is out of reach. The next round needs three things together: a coarse current range ahead of the bank, which the calibration sets once, so that the bank holds only the spread left after it (the same step that `ring_stage_starved.md` names for the oscillator rows); switches and a buffer input sized for the starving current rather than far above it, which takes the device share of the node load down and with it the current for 750 MHz; and a shorter node path, the bank row no wider than the stage row and the stubs no longer than the bundle. Until then every row that lists the ring stands in `signoff/pending` with its extracted figure or with the bench's failure.
