# Ring drift from a degenerated offset

This note belongs to the ring with three range bits (ports r0 to r2) that was tried beside the ring in `cells/` and not taken, since it lost a row that ring meets (see `ring_rework_hold.md`). Its attempts count toward the oscillator rows that stay pending.

## Failure

With the offset taken from six degenerated copies of the V-to-I device (nfet_01v8_lvt W = 50, L = 1 on res_high_po), with their gates at the filtered nbias, range 1 band 3 at vctrl = 0.85 V ran at 745 MHz at −40 °C and 927 MHz at 125 °C (tt schematic sweep), a drift of 24 %. With a lightly degenerated long device (W = 10, L = 4, about 1.2 kΩ each) the vco bench at tt still gave `drift_pct` = 9.3 at −40 °C and 9.5 at 125 °C.

## Cause

nbias stays within 3 mV of 0.786 V from −40 to 125 °C, but the threshold of the low-threshold device falls by about 0.2 V over that range. A degenerated device with its gate at 0.786 V has only about 0.3 V across its resistor, so its current rises by about 25 % over temperature. The ring at a fixed starving current also runs about 8 % faster at 125 °C than at −40 °C.

## Fix

The offset is now an undegenerated nfet_01v8_lvt pair (W = 7.2, L = 4, m = 2) in strong inversion, whose current falls by about 13 % from −40 to 125 °C at a fixed gate voltage and so cancels the rise of the V-to-I share and of the stages. A tt sweep then gave 793.7 MHz at −40 °C and 808.4 MHz at 125 °C for range 1 band 5 at 0.85 V, a drift of 1.9 %.

The final vco bench runs (V-to-I W = 100, about 17 kΩ) gave `drift_pct` of 3.1 to 3.7 at tt, 6.3 to 6.5 at ss and 5.2 to 5.5 at ff, so the row is still missed. The ring runs faster when hot at ss and slower when hot at ff, because the offset device sits below its zero-temperature-coefficient point at ss and above it at ff.
