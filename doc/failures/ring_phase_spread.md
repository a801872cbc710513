# Phase spacing spread over budget

## Failure

The 20-sample mismatch run of the ring bench at tt (schematic, seeds 1 to 20) gave a largest spacing error of 10.2 ps, within the 12 ps row, but the 200 adjacent-pair spacings had a standard deviation of 3.5 ps against the 2.6 ps pair budget. At that spread a 20-sample run fails 12 ps in a sizable share of seeds. The starving devices then had L = 0.3 (nmos 8 µm, pmos 40 µm) and the buffers' first inverter was 4 µm (pmos) and 2 µm (nmos).

## Cause

A stage's delay follows the current of its starving source and sink. At a fixed current and W/L, the current mismatch of a strongly inverted device falls only with gate area, so at L = 0.3 it set most of the pair spread. The buffer's first inverter, switching on the slow ring edge, added the rest.

## Fix

The starving devices and their references went to L = 0.5 with W scaled to keep W/L (nmos 13.3 µm, pmos 66.7 µm), which cuts their threshold mismatch by about 0.6. The buffer's first inverter went to 6 µm and 3 µm. The longer channel also lowers flicker noise. The mirror gain from the sum was cut from 4.5 to 4 to hold the tt frequency (and later to 3.35, see `ring_ff_fast.md`).
