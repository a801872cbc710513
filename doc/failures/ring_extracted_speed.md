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
| 7. Drawn: attempt 6 with the degeneration resistors at 34.4 µm in place of 43 µm and the offset devices 3.5 % smaller, and the supply decoupling | band 7 597 at 0.5 V, band 0 985 at 1.2 V | band 0 reaches 789 at 1.2 V | band 7 falls to 706 at 0.5 V | one band covers 720 to 780 MHz at the three sign-off corners; ff at 125 °C still misses |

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

Attempt 7 is drawn. At one starving width the cover at ss is set by band 0 at the top of the window and at ff by band 7 at the bottom, so the V-to-I was made steeper and its offset smaller, which lifts the first and lowers the second. Netlist edits on the joined netlist of attempt 6 with its decoupling (the same sweep deck, bands 0, 3 and 7) gave these cover margins in MHz, for the degeneration length and the offset devices' width as fractions of attempt 6:

| Degeneration | Offset | ss, 125 °C | ff, −40 °C | tt, 25 °C | ss, −40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| 1 | 1 | −6.0 | −3.1 | | | |
| 0.9 | 1 | +3.1 | −6.2 | | | |
| 1 | 0.85 | −29.2 | +103.3 | | | |
| 0.9 | 0.85 | −18.3 | +99.6 | | | |
| 0.85 | 0.98 | +5.6 | +5.3 | +55.5 | | |
| 0.8 | 0.975 | +10.4 | +6.6 | +55.8 | | |
| 0.8 | 0.965 | +9.2 | +13.3 | +60.4 | +31.0 | −70.0 |

The last line is drawn (resistors of 34.4 µm, xmoff 4.47 µm wide, xmmir 60 units), and the drawn ring gave the same figures within 1 MHz. A smaller offset still (0.85 to 0.7 of the degeneration with 0.92 to 0.88 of the offset, relative to the drawn ring) raised the margins at ss and ff at −40 °C to +15 to +31 and +62 to +83 MHz, but band 7 at ff and 125 °C stayed at 761 to 766 MHz at 0.5 V, because the low-threshold V-to-I itself conducts there, and the gain at ff and the bias path's share of the jitter rise with it. Those were not drawn.

The vco bench on the drawn ring of attempt 7 (the whole `signoff run` of `signoff/isospan.toml` of this round, extracted) gives:

| Corner, temperature | Cover margin (MHz) | Overlap (MHz) | Hold margin (V) | Gain at lock (MHz/V) | Least and largest gain (MHz/V) | Drift (%) | Band step (%) | Pushing (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | +71.3 | 182.1 | 0.150 | 317.9 | 202.8, 402.7 | 1.63 | 3.89 | +348.9 |
| tt, 125 °C | +38.7 | 126.9 | 0.036 | 214.5 | 144.1, 318.9 | 1.66 | 3.67 | +319.7 |
| ss, −40 °C | +30.3 | 102.5 | 0.143 | 216.8 | 115.5, 259.5 | 1.34 | 4.82 | +378.7 |
| ss, 125 °C | +8.8 | 87.1 | 0.167 | 167.2 | 102.0, 240.2 | 1.36 | 4.52 | +301.8 |
| ff, −40 °C | +14.6 | 278.6 | −0.193 | 480.2 | 313.4, 565.6 | 0.99 | 3.21 | −61.6 |
| ff, 125 °C | −69.1 | 151.6 | −0.190 | none | 174.1, 360.1 | 0.98 | 3.01 | none |

The overlap, drift and band step hold at every corner and temperature end, and the cover at all of them but ff at 125 °C, where band 7 runs at 789 MHz at 0.5 V and no band reaches 750 MHz inside the window. The hold margin at ff fails with it, since the band kept at −40 °C must hold 750 MHz at 125 °C. The gain rows and the pushing miss, as they did on the schematic ring, for the reasons in the failure notes on the oscillator's gain and pushing.

## Fix

Attempt 7 stands: the loop can lock at the three sign-off corners and one band covers 720 to 780 MHz at tt, at ss at both temperature ends and at ff at −40 °C. Band 7 at ff and 125 °C is out of reach, because at 0.5 V the low-threshold V-to-I alone runs the ring above 750 MHz there. The next round needs a coarse current range ahead of the bank, which the calibration sets once, so that the bank holds only the spread left after it (the sizes are in the failure note on the drawn ring's range); switches and a buffer input sized for the starving current, which take the device share of the node load down; and a shorter node path. Until then the rows that the drawn ring misses stand in `signoff/pending` with their extracted figures.
