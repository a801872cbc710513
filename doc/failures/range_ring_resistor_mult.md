# Offset resistors not in parallel

This note belongs to the ring with three range bits (ports r0 to r2) that was tried beside the ring in `cells/` and not taken, since it lost a row that ring meets (see `ring_rework_hold.md`). Its attempts count toward the oscillator rows that stay pending.

## Failure

An offset of four degenerated copies of the V-to-I device (`m=4` on the nfet_01v8_lvt and `mult=4` on the res_high_po_0p35) gave a quarter of the planned current in a tt operating point. The sum diode carried 30 µA instead of about 120 µA, and the ring ran near 400 MHz at range 0, band 0.

## Cause

The kit's res_high_po subcircuits use `mult` only to scale their mismatch. The resistance stays that of one device, so four transistors shared one degeneration resistor.

## Fix

Parallel resistors are written as separate instances. The final offset device is not degenerated (see `range_ring_offset_tempco.md`), so the ring no longer holds such a group.
