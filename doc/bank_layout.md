# Band bank and phase buffer layout

The band bank (`ring_bank`) and the phase buffer (`phase_buffer`) are drawn by `draw_ring_bank` and `draw_phase_buffer` in `layout/bank.tcl`, from the kit's PCells and the device procedures of `layout/ring.tcl`. Both cells are 11.1 µm wide, which is the column pitch of the ring's bank row and of the buffer row above it. A buffer placed directly above a bank takes the bank's node line into its input by abutment, and abutted banks share their band lines and vss rail.

| Cell | Width × height (µm) | Area (µm²) | Wiring (fF) |
|---|---|---|---|
| ring_bank | 11.1 × 10.16 | 112.8 | 19.9 |
| phase_buffer | 11.1 × 7.54 | 83.7 | 20.3 |

## Floorplan

In the bank, the vss rail and the three band lines run across the bottom on metal 3, and the three switches sit under them in one row, each with its gate tie on the left. The capacitors lie on their side in two rows above the switches: the two-unit and one-unit capacitors in the lower row and the four-unit capacitor in the upper row. Their bottom plates are joined into one metal 3 plate, which the node line on metal 2 meets by a via2 between the rows. The PCell draws a via3 row along one long side of each bottom plate, and the rows are turned so that these via3 rows lie between the plates, which are 1.76 µm apart. Each top plate comes down on metal 4 to a pad on metal 3 just above the band lines, and the upper plate leaves by its right end to clear its own via3 row.

Unrelated metal 3 must stay 1.34 µm from a MIM (capm.11), so that clearance sets the height of the bank. The pads and band lines sit 1.34 µm below the lower row, the top edge is 1.34 µm above the upper row for the buffer's vss rail, and the plates keep 0.88 µm from the side edges, so a neighbour's metal 3, which is at least 0.5 µm inside its own edge, stays clear.

The buffer holds two inverters side by side, nfets at the bottom and pfets at the top. The 6 µm pfets are drawn as four fingers of 1.5 µm and the 3 µm nfets as four fingers of 0.75 µm, under one shared n-well. The drains of each inverter meet on a metal 2 bar between the rows, and the output runs up the right side to the top edge.

Magic extracts each capacitor on its side with w and l exchanged (w = 8.85, l = 1 for the four-unit one). The kit's model gives the same capacitance either way, and LVS matches.

## Ports

Coordinates are in µm from the cell's lower-left corner.

| Cell | Port | Layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|---|
| ring_bank | vss | metal 3 | 0 | 0 | 11.1 | 1.0 |
| ring_bank | b0 | metal 3 | 0 | 1.3 | 11.1 | 1.64 |
| ring_bank | b1 | metal 3 | 0 | 1.94 | 11.1 | 2.28 |
| ring_bank | b2 | metal 3 | 0 | 2.58 | 11.1 | 2.92 |
| ring_bank | node | metal 2 | 0.6 | 0 | 0.9 | 10.16 |
| phase_buffer | vss | metal 3 | 0 | 0 | 11.1 | 1.0 |
| phase_buffer | vdd | metal 3 | 0 | 6.54 | 11.1 | 7.54 |
| phase_buffer | in | metal 2 | 0.6 | 0 | 0.9 | 1.9 |
| phase_buffer | out | metal 2 | 9.5 | 3.1 | 9.8 | 7.54 |

Every other shape keeps at least 0.5 µm from the left and right edges.

## Checks

You can check each cell alone from a scratch folder outside the repository, with a configuration of kind `analog` that lists the cell, its GDS and a copy of its schematic without the estimated wire loads (signoff refuses those as ideal elements). Write the GDS from a short Magic script that sources `layout/ring.tcl` and `layout/bank.tcl`, calls the procedure, runs `drc check` and `gds write`, and then run `signoff run CONFIG --only drc,lvs,pex -v`. Start Magic in a folder that holds no saved `ring_bank.mag` or `phase_buffer.mag`, because `load CELL -force` reads such a file and the PCells it names are not on disk.

| Layout | Magic DRC | KLayout DRC | LVS | Wiring (fF) |
|---|---|---|---|---|
| ring_bank | 0 | 0 | 6 devices and 5 ports match | 19.9 |
| phase_buffer | 0 | 0 | 4 devices and 4 ports match | 20.3 |
| three banks abutted, three buffers above | 0 | 0 | 30 devices and 11 ports match | 120.5 |

The figures come from Magic's extraction of the drawn layout (capacitance only) in those runs. The wiring that the schematic's estimates stood for came out larger than the estimates:

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| s0, s1, s2 to vss | 0.58, 0.81, 2.05 | 0.3 each |
| mid to vss and vdd | 6.4 | 1 |
| bank node to vss | 2.35 | none |
| bank node to s0, s1, s2, beside the MIMs | 0.59, 0.98, 2.06 | none |
| buffer in to vss and vdd | 3.7 | none |
