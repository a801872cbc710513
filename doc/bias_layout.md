# Ring bias layout

The bias section of the ring (`ring_bias`) holds every device of the `ring` subcircuit ahead of its five stages: the bias filter, the V-to-I with its degeneration, the offset and supply devices, and the summing diode with its mirrors. It is drawn by `draw_ring_bias` in `layout/bias.tcl` from the kit's PCells and the device procedures of `layout/ring.tcl`. The cell is 114 µm wide and 139.5 µm tall (15 903 µm²), and most of it is the 20 pF filter capacitor.

## Floorplan

The vss rail runs along the bottom edge and the vdd rail along the top edge, both on metal 3 and 2.5 µm wide. The resistors fill a column on the left: the two filter resistors (`xrf1`, `xrf2`) as snakes of ten 30.675 µm segments, which Magic extracts as 310.0 µm each, and the eight degeneration resistors (`xrdeg1` to `xrdeg8`) side by side. Their guard rings are tied to vss along the bottom.

The n-channel devices sit in the lower part of the cell. `xmnd` and `xmnp` form a row on the vss rail with `xmvi` to their right, and `xmoff` is above `xmnd`. `xmmir` is drawn as four rows of 16, 16, 16 and 14 fingers that keep the schematic's 0.5 µm width, because the narrow long units set the mirror's drift over the corners. The p-channel devices are above them: `xminj`, `xmps` and `xmpd` in one row, then `xmpn` in three rows of 80 fingers of 17.87 µm (4288.8 µm against 4288 µm in the schematic). Neighbouring rows share their source and drain bars.

The filter capacitor `xcf` is a 4 × 4 array of 25 µm tiles placed over the p-channel devices, which are wired in metal 1 and 2 only. The top plates (nbf) are joined by a metal 4 bar below the array, and the bottom plates are joined in metal 3 and taken down a tab to the vss trunk on the right. The plates keep 1.66 µm from both side edges, so metal 3 of a neighbouring cell that runs up to the shared edge stays clear of capm.11 (1.34 µm).

Below the capacitor, ng, pg, src and vctrl run on metal 3 lines. The gates of `xmoff`, the four `xmmir` rows and `xminj` share one metal 1 line at x = 31.24 µm. Every source and drain strip meets metal 2 only at the end that faces its bar, which keeps the opposite strips of the wide devices from coupling along their whole length.

## Ports

Coordinates are in µm from the cell's lower-left corner.

| Port | Layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|
| vss | metal 3 | 0 | 0 | 114 | 2.5 |
| vdd | metal 3 | 0 | 137.0 | 114 | 139.5 |
| nbias | metal 3 | 0 | 5.7 | 2.2 | 6.3 |
| vctrl | metal 3 | 0 | 19.8 | 75.1 | 20.4 |
| ng | metal 3 | 109.4 | 3.9 | 114 | 4.7 |
| pg | metal 3 | 105.7 | 27.8 | 114 | 28.6 |

The ng and pg stubs are 0.8 µm wide and 23.9 µm apart, as the nstarve and pstarve lines of `ring_stage` are. A stage row placed 1.9 µm above this cell's origin lines both up, and its vss rail then overlaps this cell's vss rail.

## Checks

You can check the cell alone from a scratch folder outside the repository, with a configuration of kind `analog` that lists `ring_bias`, its GDS and a scratch schematic: a subcircuit `ring_bias` with ports nbias, vctrl, pg, ng, vdd and vss that holds the device lines of `cells/ring.spice` above the stages. Write the GDS from a short Magic script that sources `layout/ring.tcl` and `layout/bias.tcl`, calls `draw_ring_bias`, runs `drc check` and `gds write`, and then run `signoff run CONFIG --only drc,lvs,pex -v`. Start Magic in a folder that holds no saved `ring_bias.mag`.

| Check | Result |
|---|---|
| Magic DRC | 0 |
| KLayout DRC | 0 |
| LVS | 20 devices and 6 ports match |
| Wiring | 3628 fF |

The wiring comes from Magic's extraction of the drawn layout (capacitance only). It is far above the schematic's estimates, mostly from the gate rows and strips of the wide mirrors:

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| nbf | 1138, of which 1091 to vss | 3 |
| sum | 974 | 10 |
| ng | 759 | 10 |
| src | 79 | 2 |
| vctrl | 73 | none |
| pg | 61 | 10 |

Magic adds 55 fF between the plates of every MIM tile beside the device itself (0.88 pF for the 16 tiles). With the rest of the nbf wiring, 1.09 pF sits in parallel with the filter capacitor and lowers its pole by about 5 %. The sum node also carries the gates of `xmpn` (about 4300 µm² of gate), so its wiring is a small share of its load.

## Bias point of the drawn devices

The layout splits the wide devices into other finger widths than the schematic's units, which moves them to other model bins. An operating point in ngspice of the scratch schematic against the extracted netlist, with nbias from a 10 µA diode of the bias cell's size and vctrl at 0.5, 0.9 and 1.3 V, shows how little this moves the bias:

| Corner | Supply current | ng | pg |
|---|---|---|---|
| tt, 1.8 V, 25 °C | −0.3 to −0.4 % | −1.1 mV | +0.6 to +0.7 mV |
| ss, 1.71 V, 125 °C | −0.5 to −0.6 % | −2.0 to −2.2 mV | +0.9 to +1.2 mV |
| ff, 1.89 V, −40 °C | −0.1 to −0.2 % | −0.3 to −0.4 mV | +0.2 to +0.3 mV |

## Filter capacitor in the schematic

The kit draws a MIM of at most 30 µm a side, so `xcf` is written as `w=25 l=25 m=16`. In ngspice at tt, an AC run at 1 kHz gives 20.26 pF for the tiles against 20.07 pF for one 100 µm plate, 1.0 % more from the added perimeter.
