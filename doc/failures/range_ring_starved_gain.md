# Lock gain out of 200 to 450 MHz/V with the low-threshold stage

This note belongs to the ring with three range bits (ports r0 to r2) that was tried beside the ring in `cells/` and not taken, since it lost a row that ring meets (see `ring_rework_hold.md`). Its attempts count toward the oscillator rows that stay pending.

## Failure

With low-threshold stage switches, an offset from a plain copy of the filtered nbias and a vdd-following resistor, the vco bench (schematic, `signoff sim signoff/isospan.toml vco --corner C -j 2`) met every oscillator row at tt, but `kvco_mhz_per_v` at the lock point was 193.8 MHz/V at ss and 125 °C and 467.2 MHz/V at ff and −40 °C. The same runs gave a least local gain of 131.1 MHz/V (ss, 125 °C) and a largest of 501.9 MHz/V (ff, −40 °C). The ring in `cells/` meets the lock gain row at every corner.

## Cause

The relative gain of the starving current (V-to-I slope over the sum) is the same at every corner within 3 %, 0.69 /V at −40 °C and 0.56 /V at 125 °C, so the spread comes from the stage. The frequency follows the starving current as I^γ, and γ, measured between range 1 and range 5 at band 3 and 0.85 V, is about 0.77 at ff and −40 °C and 0.55 at ss and 125 °C. At ss and 125 °C, 750 MHz lies close to the ring's top speed (range 0 runs at 859 MHz at band 3), so the switches still share the edge with the starving devices there. The same split shows in the supply pushing, +186 to +198 MHz/V at ss against −197 MHz/V at ff and −40 °C.

The fall of the relative gain with temperature is the price of the drift fix. At a fixed current the stage slows by about 18 % from −40 to 125 °C, so the sum at 750 MHz must rise with temperature while the V-to-I slope does not.

## Attempts

1. V-to-I degeneration moved from res_high_po (about 17 kΩ, +9 % over temperature) to res_xhigh_po (about 14.5 kΩ, flat): at tt the lock gain went from 366 and 219 MHz/V to 394 and 272 MHz/V, but ss and 125 °C stayed at 193.8 MHz/V, and ff and −40 °C rose to 467.2 MHz/V.
2. pfet switch widened from 15/0.35 to 22/0.35: γ at ss and 125 °C rose to 0.67 in the short sweep, but the heavier gate load moved the search to range 1, and the vco bench at ss and 125 °C gave 193.7 MHz/V with 5.58 % drift.
3. Short sweeps at ss and 125 °C (range 1 against range 5): an nfet switch of 15/0.15 gave γ = 0.61, starving sources or sinks of twice the width (references scaled with them) gave 0.50 and 0.53, and a V-to-I of three times the width raised its slope by under 5 % at the low end. None was worth a bench run.

## Fix

Not found. The lock gain needs the stage to be starved at ss and 125 °C as well, which asks for a faster ring at the same load (lighter switch gates for the same drive) so that 750 MHz sits well below its top speed, or a V-to-I slope that rises with temperature as the sum does.
