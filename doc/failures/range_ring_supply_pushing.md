# Supply pushing over 50 MHz/V

This note belongs to the ring with three range bits (ports r0 to r2) that was tried beside the ring in `cells/` and not taken, since it lost a row that ring meets (see `ring_rework_hold.md`). Its attempts count toward the oscillator rows that stay pending.

## Failure

The vco bench measures the chosen setting at 1.71 and 1.89 V with vctrl held at its 750 MHz point. With the offset taken from the filtered nbias, which does not depend on vdd, the final schematic runs gave `pushing_mhz_per_v` from −183 (ff, 125 °C) to +413 (ss, −40 °C), against ±50 MHz/V.

## Cause

At a fixed starving current these stages run faster, not slower, as vdd rises, and the more so the colder and slower the corner. In a split-supply run at ss and −40 °C (range 0, band 5, 0.85 V), raising only the stages' supply from 1.71 to 1.89 V with the references at 1.8 V moved the ring by +1377 MHz/V, and raising only the references' supply moved it by −875 MHz/V, so the stages alone contribute several hundred MHz/V of their own. Longer or narrower xmnp and wider references did not change it, and larger starving devices (and so larger drain capacitance at hpa and hna) made it worse. The pmos switch sets most of it. With both switches made low-threshold (nfet_01v8_lvt 10/0.15, pfet_01v8_lvt 30/0.35) a sweep at ss and −40 °C (range 2, band 4, 0.75 V) gave −50 MHz/V against +368 MHz/V for the present stage, while a low-threshold nmos switch alone gave +353 MHz/V. The ring is then starved as planned, so it slows with vdd, and the same change gave −283 MHz/V at tt and −40 °C and −205 MHz/V at ff and 125 °C, at 560 and 380 MHz.

## Attempts

1. Offset from a vdd-ratiometric res_high_po tap (5/9 of vdd) through degenerated copies of the V-to-I device. The tap follows vdd, so the offset rose with it and the pushing at tt and 0.85 V was +690 to +910 MHz/V, with 16 % drift.
2. The same tap with a pfet_01v8_lvt from vdd, its gate on the tap, taking current out of the sum. At tt the pushing at 0.85 V was +410 MHz/V at −40 °C and −190 MHz/V at 125 °C, because the pfet sat near its threshold, and the drift was 13 %.
3. Starving devices moved next to the outputs, with the switches at the rails. Their drain capacitance then sat on the ring nodes and the ring ran at about 140 MHz at ss and −40 °C, far below the band plan.

Larger starving devices (L = 1, twice the width) gave +778 MHz/V at ss and −40 °C. The row stays pending with the figures of the final runs.

The low-threshold stage was then built (pfet_01v8_lvt 15/0.35, nfet_01v8_lvt 10/0.15), with the offset from a plain nfet_01v8 copy of the filtered nbias, and about 110 kΩ of res_high_po from the sum node to vss. At the lock point the vco bench gave −28.9 and +22.5 MHz/V at tt (met), +187.4 and +190.4 MHz/V at ss, and −197.2 (−40 °C) and −56.2 MHz/V (125 °C) at ff. Short sweeps at range 3 and 4, band 3, 0.85 V put the stage alone at −0.17 to +0.12 /V of relative pushing over the corners, and nbias adds about +0.2 /V through the offset.

## Fix

Not found for ss and ff. The resistor centres the pushing between the corners, but the spread of about 390 MHz/V between ss (the switches still share the edge, so the ring speeds up with vdd) and ff at −40 °C (fully starved, so it slows as f/vdd) is wider than the ±50 MHz/V window. The same split sets the lock gain (`range_ring_starved_gain.md`), and both need a stage that is starved at ss and 125 °C too.
