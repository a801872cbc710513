# Ring stage layout

The ring stage (`ring_stage`) is drawn by `draw_ring_stage` in `layout/stage.tcl`, from the kit's PCells and the device procedures of `layout/ring.tcl`. The cell is 17.8 µm wide and 29.1 µm tall (518 µm²). Five stages abut side by side in the ring's stage row, where they join their vdd and vss rails and their pstarve and nstarve lines by abutment.

## Floorplan

Half a is drawn in the left column and half b is its mirror image in the right column, so the two halves match device for device and wire for wire. Each column holds, from the top, the starving source under the vdd rail, the pfet switch, the output gap, the nfet switch and the starving sink above the vss rail. The latch devices sit at the inner side of each column, the latch pfet beside the pfet switch and the latch nfet beside the nfet switch.

| Device | W / L (µm) | Fingers × width (µm) |
|---|---|---|
| xmpsa, xmpsb | 73.4 / 0.5 | 8 × 9.175 |
| xmpwa, xmpwb | 20 / 0.15 | 8 × 2.5 |
| xmnwa, xmnwb | 10 / 0.15 | 4 × 2.5 |
| xmnsa, xmnsb | 14.6 / 0.5 | 4 × 3.65 |
| xmpla, xmplb | 1 / 0.3 | 1 × 1 |
| xmnla, xmnlb | 0.5 / 0.3 | 1 × 0.5 |

Magic extracts the starving source fingers as 9.18 µm wide, 0.05 % over the schematic.

The switch drains and the latch drains meet on the output bar, a metal 2 bar in the gap between the pfet and nfet rows. The output trunk runs up on metal 2 from that bar to the top edge along the inner side of the column, and the input trunk runs down the outer side to both switch gates. The two latch gates of each half are joined by metal 1 across the output gap, and each pair crosses to the opposite output trunk on metal 1 (outb at y = 12.4 µm, outa at y = 10.55 µm). The starving gates reach the pstarve and nstarve lines through a via stack on their gate ties.

Every source and drain strip is contacted only at its end toward its bar, and the metal 2 goes no further along the strip. Against metal 2 along the whole strip, this lowers the output wiring from 16.3 to 12.7 fF and hpa from 25.1 to 16.9 fF.

The guard rings of the pfets in each column are joined by local interconnect and tied to vdd along the top of the starving source. The nfet rings are joined in the same way and tied to vss along the bottom of the starving sink. The latch sources are tied to their own guard rings by local interconnect. One nwell covers both pfet rows and stays 0.75 µm inside the side edges, so the wells of abutted stages are 1.5 µm apart (nwell.2a asks for 1.27 µm).

The vdd bar on metal 2 ends 0.15 µm below the port stubs, because the top cell widens each stub to 0.4 µm over its top 0.5 µm.

## Ports

Coordinates are in µm from the cell's lower-left corner.

| Port | Layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|
| vss | metal 3 | 0 | 0 | 17.8 | 1.2 |
| nstarve | metal 3 | 0 | 2.0 | 17.8 | 2.8 |
| pstarve | metal 3 | 0 | 25.9 | 17.8 | 26.7 |
| vdd | metal 3 | 0 | 27.5 | 17.8 | 29.1 |
| ina | metal 2 | 0.5 | 28.6 | 0.8 | 29.1 |
| outa | metal 2 | 8.2 | 28.6 | 8.5 | 29.1 |
| outb | metal 2 | 9.3 | 28.6 | 9.6 | 29.1 |
| inb | metal 2 | 17.0 | 28.6 | 17.3 | 29.1 |

The metal 2 ports are the top ends of the trunks. The four metal 3 lines are the only metal 3 in the cell, and every other shape keeps at least 0.5 µm from the left and right edges.

## Checks

You can check the cell alone from a scratch folder outside the repository, with a configuration of kind `analog` that lists `ring_stage`, its GDS and a copy of `cells/ring_stage.spice`. Write the GDS from a short Magic script that sources `layout/ring.tcl` and `layout/stage.tcl`, calls `draw_ring_stage`, runs `drc check` and `gds write`, and then run `signoff run CONFIG --only drc,lvs,pex -v`. Start Magic in a folder that holds no saved `ring_stage.mag`, because `load ring_stage -force` reads such a file.

| Layout | Magic DRC | KLayout DRC | LVS | Wiring (fF) |
|---|---|---|---|---|
| ring_stage | 0 | 0 | 12 devices and 8 ports match | 126.8 |
| five stages abutted, with 0.4 µm metal 2 drops over the port stubs | 0 | 0 | 60 devices and 24 ports match | not run |

The wiring figures come from Magic's extraction of the drawn layout (capacitance only). The wiring that the schematic's wire-load estimates stood for came out as follows:

| Net | Extracted (fF) | Estimate (fF) | Largest parts (fF) |
|---|---|---|---|
| outa, outb | 12.5 | 12 | hpa 3.4, vdd 2.4, outb 1.7, hna 1.6, vss 1.6, ina 1.3 |
| hpa, hpb | 16.9 | 2 | vdd 8.7, pstarve 3.5, outa 3.4 |
| hna, hnb | 5.6 | 2 | vss 2.3, outa 1.6 |
| ina, inb | 8.4 | none | vss 2.3, vdd 1.9, outa 1.3, hpa 1.3 |

Most of hpa and of the output's coupling to hpa and hna lies between the interleaved finger strips that the PCells draw, and it grows with the total width of the starving source and the switches. The input's wiring adds to the previous stage's output, so a ring node carries about 21 fF of stage wiring before the top cell's node tracks.

## Effect on the ring frequency

The ring was swept at the mid tap over every band with the sweep of `benches/ringsim.py`, once on the ring schematic with its wire-load estimates and once with the stage replaced by its extracted netlist. The banks, buffers and bias are schematics in both runs, and there are no node tracks.

| Band | tt schematic (MHz) | tt extracted stage (MHz) | ss schematic (MHz) | ss extracted stage (MHz) |
|---|---|---|---|---|
| 0 | 858.5 | 757.2 | 725.0 | 642.4 |
| 1 | 813.3 | 720.9 | 679.1 | 605.4 |
| 2 | 770.0 | 686.1 | 638.3 | 572.0 |
| 3 | 733.2 | 656.0 | 602.1 | 542.1 |
| 4 | 695.8 | 625.4 | 569.2 | 515.0 |
| 5 | 665.4 | 600.3 | 540.2 | 490.6 |
| 6 | 635.9 | 575.8 | 513.8 | 468.4 |
| 7 | 610.4 | 554.4 | 489.9 | 448.2 |

The corners are tt (1.8 V, 25 °C) and ss (1.71 V, 125 °C, res and cap high). The extracted stage runs 10 to 12 % slower. In band 0 at ss and a control voltage of 1.2 V, the ring reaches 807.8 MHz with the schematic stage but only 715.8 MHz with the extracted stage, so at ss no band reaches 720 MHz inside the control window (0.5 to 1.2 V) until the stage is resized for its drawn load.
