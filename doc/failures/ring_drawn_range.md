# Drawn ring short of its range at every corner

## Failure

The drawn ring runs at about half the speed of its schematic, because every ring node carries 59 fF of wiring against the 12 fF that the schematic estimated. In the extracted netlist, band 0 at tt reaches only 634 MHz at 1.2 V, and no band covers 720 to 780 MHz at any corner (run 1 below). A wider starving device brings tt into range, but no single size serves both ss and ff. At 1.5 times the present width, ss misses by 41 to 61 MHz, and at 1.8 times ff misses by 37 to 107 MHz. At 750 MHz the ring takes 12.5 to 13.4 mW at tt against its 12 mW budget.

This study looked for a sizing direction by netlist edits on the extracted ring that covers 720 to 780 MHz in one band inside 0.5 to 1.2 V at tt, at ss (1.71 V, 125 and −40 °C) and at ff (1.89 V, −40 and 125 °C), with the ring at most 12 mW at 750 MHz at tt.

## How it was measured

Every figure comes from the extracted ring (fingers joined into m-multiplied instances, wiring as coupling capacitors) with the edits listed, run in the ring sweep deck of `benches/ringsim.py`. The deck holds the bias cell, vctrl through 100 Ω, the band bits through 1 kΩ and 30 fF on every phase. Every corner carried its resistor and capacitor corner (high at ss, low at ff), which a later rerun of run 5 confirmed to within 3 MHz. Each sweep runs bands 0, 3 and 7 at 0.5, 0.85 and 1.2 V (12 ns transients at a 20 ps step), and the other bands are interpolated with 1/f linear in the band code, since the bank adds capacitance linearly. Against the eight measured bands of runs 23 and 24, that interpolation is within 0.4 %. Runs 16, 23, 24 and 27 to 30 measured all eight bands.

The cover margin is the larger margin over the bands of the lesser of f(1.2 V) − 780 MHz and 720 MHz − f(0.5 V). A positive margin means that the band covers the whole 720 to 780 MHz. The band step is the largest step between adjacent bands at 0.85 V over the five corners. The power is the ring supply (stages, buffers, V-to-I and starving references, not the bias cell) in a 20 ns run at a 5 ps step at tt. The run uses the band that the search keeps at the mid tap and the vctrl that gives 750 MHz on it. The reference share is the same run with every starving device's gate held at its rail.

The scale factors act on the extracted netlist as follows.

| Factor | Devices scaled |
|---|---|
| K | width of the starving sources and sinks of all ten half stages |
| switch | width of the stage switches |
| buffer | unit count of the first inverter of every phase buffer |
| wire | every wiring capacitor on t0 to t4 and c0 to c4 |
| bank | width of the band MIMs |
| ref | unit counts of the sum-to-ng mirror, the nmos diode, xmnp and the pmos diode, at unchanged current density |
| nmos diode | unit count of the nmos diode alone |
| parked | share of the starving width whose gate is held at its rail instead of pg or ng |

A sweep of three bands took 16 to 38 CPU s, one of eight bands 45 to 76 s, a power run 11 to 19 s. The study took 178 runs and 89 CPU minutes in all.

## Runs

Each corner gives band 7 at 0.5 V to band 0 at 1.2 V in MHz, then the best band and its cover margin in MHz. "dead" marks a point that did not oscillate. Runs 22, 25 and 30 ran only the corners shown, and their band step covers those.

| Run | Change | tt | ss 125 °C | ss −40 °C | ff −40 °C | ff 125 °C | Band step (%) | Power tt (mW) |
|---|---|---|---|---|---|---|---|---|
| 1 | none (as drawn) | 360 to 634, b0 -146 | 314 to 532, b0 -248 | dead to 538, b0 -242 | 414 to 747, b0 -33 | 480 to 754, b0 -26 | 5.0 |  |
| 2 | K 1.3 | 469 to 794, b0 +14 | 399 to 651, b0 -129 | 393 to 667, b0 -113 | 548 to 951, b3 +90 | 621 to 937, b4 +47 | 4.9 | 13.4 |
| 3 | K 1.4 | 503 to 841, b0 +61 | 426 to 686, b0 -94 | 421 to 704, b0 -76 | 592 to 1013, b5 +94 | 666 to 991, b7 +41 | 4.9 | 12.5 |
| 4 | K 1.5 | 537 to 885, b1 +56 | 452 to 719, b0 -61 | 448 to 739, b0 -41 | 634 to 1072, b7 +86 | 709 to 1041, b7 +11 | 4.9 | 13.0 |
| 5 | K 1.8 | 633 to 1000, b5 +44 | 522 to 804, b0 +24 | 521 to 829, b0 +17 | 757 to 1227, b7 -37 | 827 to 1171, b7 -107 | 4.8 | 13.3 |
| 6 | K 2.1 | 718 to 1094, b7 +2 | 582 to 873, b2 +14 | 584 to 901, b3 +9 | 869 to 1353, b7 -149 | 929 to 1277, b7 -209 | 4.8 | 12.3 |
| 7 | K 1.5, switch 0.5 | 515 to 787, b0 +7 | 401 to 619, b0 -161 | 402 to 629, b0 -151 | 639 to 978, b5 +38 | 675 to 938, b5 +2 | 5.9 |  |
| 8 | K 1.8, switch 1.5 | 585 to 955, b4 +66 | 498 to 782, b0 +2 | 494 to 801, b0 +21 | 693 to 1165, b7 +27 | 770 to 1140, b7 -50 | 4.1 |  |
| 9 | K 1.5, buffer 0.5 | 560 to 930, b3 +51 | 469 to 754, b0 -26 | 464 to 774, b0 -6 | 663 to 1128, b7 +57 | 742 to 1096, b7 -22 | 5.1 |  |
| 10 | K 1.3, buffer 0.5 | 489 to 834, b0 +54 | 415 to 684, b0 -96 | 407 to 698, b0 -82 | 573 to 1001, b4 +93 | 650 to 988, b6 +52 | 5.2 |  |
| 11 | K 1.7, buffer 0.5 | 627 to 1013, b5 +48 | 519 to 816, b0 +20 | 516 to 838, b1 +18 | 750 to 1240, b7 -30 | 826 to 1191, b7 -106 | 5.1 |  |
| 12 | K 1.0, wire 0.5 | 443 to 810, b0 +30 | 379 to 673, b0 -107 | 371 to 687, b0 -93 | 516 to 958, b2 +109 | 589 to 952, b4 +56 | 6.1 |  |
| 13 | K 1.2, wire 0.5 | 534 to 949, b2 +65 | 450 to 777, b0 -3 | 444 to 800, b0 +20 | 630 to 1136, b7 +90 | 709 to 1113, b7 +11 | 6.0 |  |
| 14 | K 1.5, wire 0.5 | 663 to 1126, b7 +57 | 547 to 907, b2 +30 | 545 to 940, b2 +26 | 795 to 1370, b7 -75 | 876 to 1314, b7 -156 | 5.9 | 12.4 |
| 15 | K 1.25, wire 0.5, bank 1.3 | 510 to 977, b2 +60 | 427 to 798, b0 +18 | 419 to 823, b0 +43 | 610 to 1174, b7 +88 | 688 to 1145, b7 +32 | 7.9 | 12.7 |
| 16 | K 1.25, wire 0.5, bank 1.3, ref 0.5 | 511 to 977, b2 +61 | 427 to 798, b0 +18 | 419 to 823, b0 +43 | 610 to 1174, b6 +88 | 688 to 1145, b7 +32 | 7.8 |  |
| 17 | K 1.75, bank 1.5 | 551 to 979, b3 +52 | 452 to 788, b0 +8 | 448 to 812, b0 +32 | 667 to 1198, b7 +53 | 736 to 1146, b7 -16 | 7.2 |  |
| 18 | K 1.2, bank 0.7 | 467 to 747, b0 -33 | 404 to 617, b0 -163 | 398 to 629, b0 -151 | 539 to 890, b0 +95 | 612 to 884, b3 +53 | 3.4 |  |
| 19 | K 1.5, bank 0.7 | 579 to 888, b2 +63 | 490 to 721, b0 -59 | 488 to 742, b0 -38 | 678 to 1076, b7 +42 | 754 to 1045, b7 -34 | 3.5 |  |
| 20 | K 1.8, bank 0.7 | 682 to 1005, b7 +38 | 566 to 807, b0 +23 | 568 to 832, b1 +25 | 809 to 1232, b7 -89 | 879 to 1176, b7 -159 | 3.4 |  |
| 21 | K 1.5, ref 0.5 | 537 to 885, b1 +56 | 452 to 719, b0 -61 | 448 to 739, b0 -41 | 635 to 1072, b7 +85 | 709 to 1041, b7 +11 | 4.9 |  |
| 22 | K 1.4, ref 0.5 | 503 to 841, b0 +61 |  |  |  |  | 3.9 | 9.0 |
| 23 | K 1.35, ref 0.5 | 486 to 818, b0 +38 | 413 to 669, b0 -111 | 407 to 686, b0 -94 | 570 to 983, b4 +91 | 644 to 965, b5 +42 | 5.0 | 9.2 |
| 24 | K 1.8, ref 0.5 | 633 to 1000, b5 +45 | 522 to 804, b0 +24 | 521 to 829, b0 +17 | 758 to 1227, b7 -38 | 828 to 1171, b7 -108 | 4.9 | 9.8 |
| 25 | K 1.35, ref 0.5, nmos diode 0.75 | 582 to 913, b3 +41 | 477 to 729, b0 -51 |  |  | 760 to 1068, b7 -40 | 4.5 |  |
| 26 | K 1.8, a quarter parked | 494 to 827, b0 +47 | 418 to 676, b0 -104 | 412 to 691, b0 -89 | 581 to 995, b4 +86 | 653 to 975, b6 +47 | 5.0 |  |
| 27 | K 1.8, a third parked, bank 0.7, ref 0.5 | 479 to 760, b0 -20 | 413 to 626, b0 -154 | 405 to 637, b0 -143 | 554 to 908, b1 +90 | 626 to 899, b4 +49 | 3.6 | |
| 28 | K 1.8, a sixth parked, bank 0.7, ref 0.5 | 585 to 894, b2 +57 | 494 to 725, b0 -55 | 492 to 745, b0 -35 | 686 to 1084, b7 +34 | 761 to 1052, b7 -41 | 3.6 | 9.3 |
| 29 | K 1.8, bank 0.7, ref 0.5 | 682 to 1005, b7 +38 | 566 to 807, b0 +23 | 568 to 832, b1 +24 | 809 to 1232, b7 -89 | 880 to 1176, b7 -160 | 3.5 | 9.3 |
| 30 | K 1.8, a sixth parked, bank 0.7, ref 0.75 | 585 to 894, b2 +57 |  |  |  |  | 2.5 | 11.0 |

The reference share of the power at tt was measured as well.

| Run | vctrl at 750 MHz (V) | References (mW) | Ring (mW) |
|---|---|---|---|
| 2 | 1.03 | 8.4 | 13.4 |
| 3 | 0.84 | 7.5 | 12.5 |
| 4 | 0.89 | 7.8 | 13.0 |
| 5 | 0.88 | 7.7 | 13.3 |
| 6 | 0.63 | 6.5 | 12.3 |
| 22 | 0.84 | 4.0 | 9.0 |
| 28 | 0.86 | 4.0 | 9.3 |

## Cause

The process spread is larger than the span of one starving size. At one size, band 7 at 0.5 V runs 1.57 times faster at ff and 125 °C than at ss and 125 °C. The span from band 7 at 0.5 V to band 0 at 1.2 V is only 1.54 to 1.59 times at ss, while one size for both corners would need that spread times 780/720, about 1.70. Band 0 at ss needs K of about 1.7 to reach 780 MHz, and band 7 at ff and 125 °C needs K of about 1.5 or less to stay under 720 MHz.

At ss the margin is capped by the band's own span. Each band covers only 110 to 130 MHz there (a gain of 157 to 180 MHz/V), so the margin cannot exceed 25 to 35 MHz whatever the size, and the runs reached 24 MHz (runs 5, 6, 20 and 29).

The stage switches still share the edge at ss. Halving them (run 7) cut band 0 at ss and 125 °C by 14 % and ff by only 5 %, which widened the spread. Widening them by half (run 8) slowed every corner instead (4.5 % at tt, 2.7 % at ss and 125 °C), because their gates load the nodes. The switches are best left as drawn.

A smaller first inverter in the phase buffers gained about 5 % at every corner (runs 9 to 11), and ss at 125 °C still reached its band with K = 1.7 (run 11). This is not needed for the cover.

Halving the node wiring (runs 12 to 16) speeds the ring by about 27 % at the same K, and it also raises the gain of the covering band at ss from 157 to 180 MHz/V (run 5) to 183 to 234 MHz/V (runs 14 and 16), because the switches then carry a smaller load. With K = 1.25 and the bank at 1.3 times, one starving size then covers every corner (run 16). The bank is then a larger share of each node, however, and its steps reach 7.8 %, above the 5 % limit. The wiring saves only 0.6 mW (run 14).

A larger bank alone (run 17) covers four corners and misses ff at 125 °C by 16 MHz, with 7.2 % steps.

Most of the power goes into the starving references, not into the stages. The sum-to-ng mirror, the nmos diode, xmnp and the pmos diode draw 6.5 to 8.4 mW of the 12.3 to 13.4 mW at tt, and that current is set by vctrl alone. Halving their unit counts at the same current density leaves every frequency within 1 MHz (run 21 against run 4) and takes the ring from 12.5 to 9.0 mW (run 22 against run 3). Note that this also halves the gate area of the references, so their flicker noise rises by about 3 dB.

A range cannot be taken from the reference diode. Switching the nmos diode from 16 to 12 units (1.33 times the density, run 25) moved the frequency by only 1.12 times, against 1.22 times for the same ratio of starving width (runs 23 and 24). The higher gate voltage takes the starving devices' headroom, which is what limits ss. A range by starving width with the unused fingers' gates held at the rail behaves as the narrower device does (run 26 against run 23, within 2 %), so the extra drain capacitance on the head nodes costs little.

## What covers every corner

A coarse range of three codes ahead of the bank, at K = 1.2, 1.5 and 1.8 (ratio 1.25), with the bank MIMs at 0.7 times and the references halved, covers every corner with all eight bands measured (runs 27 to 29).

| Corner | Range code (K) | Band | Cover margin (MHz) |
|---|---|---|---|
| tt | 1.5 (or 1.8) | 2 (or 7) | +57 (or +38) |
| ss 125 °C | 1.8 | 0 | +23 |
| ss −40 °C | 1.8 | 1 | +24 |
| ff −40 °C | 1.2 (or 1.5) | 1 (or 7) | +90 (or +34) |
| ff 125 °C | 1.2 | 4 | +49 |

The bands are at most 3.6 % apart, and the ring takes 9.3 mW at 750 MHz at tt in either code that covers tt. On the tt curves, the codes cover speed factors of 1.03 to 1.50, 0.87 to 1.23 and 0.78 to 1.06, so adjacent codes overlap by about 20 %. Two codes at K = 1.2 and 1.8 also cover the five corners, but they overlap by only 3 % at tt. Two codes at K = 1.35 and 1.8 with the present bank (runs 23 and 24) cover as well, with steps of up to 5.0 % at ss and −40 °C, which leaves no margin on the step limit.

The ss margin of about 24 MHz is the cap that the band span sets, and the gain at ss stays at 157 to 176 MHz/V, below the 200 MHz/V of the gain row. A tighter layout is the lever found for that row (runs 12 to 16).

## Next

The next round should draw the following sizes, relative to the drawn ring.

| Part | Drawn | Next |
|---|---|---|
| starving source, each half stage | 8 × 9.18/0.5 | 8 × 16.5/0.5, split 2/3 fixed, 1/6 and 1/6 with gates switched between pg and vdd |
| starving sink, each half stage | 4 × 3.65/0.5 | 4 × 6.57/0.5, split the same way between ng and vss |
| sum-to-ng mirror, nmos diode, xmnp, pmos diode | 240, 32, 16, 16 units | 120, 16, 8, 8 units |
| band MIMs (l = 1 µm) | 2.1, 4.35, 8.85 µm | 1.47, 3.05, 6.2 µm |
| stage switches, latch, phase buffers | as drawn | as drawn |

The range takes two bits, set as a thermometer. The sequencer chooses the code by the band count before the band search, and it must wait for the bias filter after each range change. The references' flicker must be checked again in the noise budget of the bias path before their area is halved. If it does not fit, references at 0.75 times (180, 24, 12 and 12 units) give 11.0 mW at tt in code 1.5 with the same bands (run 30). A tighter node wiring than 59 fF remains worth having for the gain at ss.
