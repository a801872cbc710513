# Decoupling over the stage row loads the ring nodes

## Failure

The ring's supply decoupling is drawn as MIM plates over the stage row, and no ring node may gain more than 0.3 fF of wiring from it. The first plates, one over each half stage's starving source, 0.5 µm clear of the node trunks and tied down across the stage to its vss rail, added 1.03 to 1.09 fF to every node (extracted, `make ring`).

## Cause

Magic counts the fringe from a metal 2 edge to metal 3 up to 8 µm away (`fringeshieldhalo` of the kit's extraction style), so a plate between a half stage's input and output trunks couples to both along its whole height. Every node has two such trunks, its output in one stage and its input in the next. At 0.5 µm clearance this is about 0.05 fF per µm of plate height and trunk, at 1.5 µm about 0.018 fF. A vss stub down across the stage to its own rail crosses the pfet switch, the output bar and the nfet switch, and it added about 0.25 fF more.

## Attempts

Each row is a layout variant, drawn by `make ring-gds`, extracted by `signoff extract signoff/ring.toml` and joined by `layout/fingers.py`, compared with the layout without decoupling. Clearance is from each trunk to the plate's metal 3, and height is the height of the MIM itself.

| Attempt | Plate | Clearance (µm) | Height (µm) | Area a plate (µm²) | Node gain (fF) |
|---|---|---|---|---|---|
| 1 | contact row below, vss stub down across the stage | 0.5 | 5.9 | 35.4 | 1.03 to 1.09 |
| 2 | as 1 | 1.0 | 5.9 | 29.5 | 0.76 to 0.81 |
| 3 | as 1 | 2.0 | 5.9 | 17.7 | 0.55 to 0.59 |
| 4 | contact row beside the output trunk, vss up to the lower shield | 0.5 | 7.3 | 33.1 | 0.78 to 0.85 |
| 5 | as 4 | 0.5 | 3.0 | 13.6 | 0.37 to 0.43 |
| 6 | as 4 | 1.5 | 7.3 | 18.5 | 0.33 to 0.39 |
| 7 | as 4 | 1.2 | 3.5 | 11.0 | 0.22 to 0.27 |
| 8 | as 4 | 1.8 | 6.0 | 11.6 | 0.22 to 0.28 |
| 9 | as 4 | 1.5 | 4.5 | 11.4 | 0.21 to 0.26 |

## Fix

Attempt 9 is drawn. The vss connection goes up across the vdd rail to a tab of the lower vss shield, just above the stage, rather than down across the switches, and the plates are as large as the 0.3 fF allows, 2.54 × 4.5 µm. The ten plates give 0.25 pF at tt, far less than the area over the stages would hold. A larger decoupling needs a place away from the trunks, such as the empty area right of the stage row, or the region over the starving sinks, which has no trunk but would need its vdd connection across the switches.

## The plate beside the stage row

The same fringe limits the plate that fills the space right of the stage row. The last stage's inb trunk (c3) runs on metal 2 0.5 µm inside the row's edge, along the plate's whole height. With the plate at the capm.11 distance from the row's edge, c3 gained 0.36 fF over the layout with the small plates only, above the 0.3 fF allowed. Each row below is the plate at one distance from that trunk, drawn, extracted and joined as above and compared with the layout with the small plates only. The plate is 24.66 µm tall in every row.

| Attempt | Clearance to the trunk (µm) | Width (µm) | Gain on c3 (fF) | Largest gain elsewhere (fF) |
|---|---|---|---|---|
| 10 | 1.84 | 21.19 | 0.36 | 0.05 |
| 11 | 2.3 | 20.73 | 0.28 | 0.04 |
| 12 | 2.7 | 20.34 | 0.24 | 0.04 |
| 13 | 3.1 | 19.93 | 0.20 | 0.03 |

Attempt 12 is drawn. Attempt 11 meets the limit too, but a taller stage lengthens both the trunk and the plate, and attempt 12 leaves about a fifth of the limit for that. Against the layout without any decoupling, c3 now carries 0.45 fF more and the other nodes 0.22 to 0.29 fF more. Because c3 was the lightest node, the spread fell from 0.37 to 0.29 fF.

The first drawing of this plate also had two Magic DRC errors ("this layer can't abut or partially overlap between subcells"). The top cell's metal 3 covered the plate's contact row, and the plate's metal 3 covered the via3 of the vss rail's pad at the strap. The joining metal 3 now stops short of the contact row, and the plate starts 0.3 µm above the rail, so its metal 3 meets the pad just above that via3.

On the resized ring, whose stage is taller, the space beside the row holds two stacked plates of 20.34 × 16.63 µm. Against the same stage without decoupling, c3 gains 0.47 fF and the other nodes 0.15 to 0.25 fF, so c3 is above the 0.3 fF aim. The spread of the ten nodes is 0.35 fF against its 1 fF limit, and a plate further from the trunk costs area for a small gain, so the plates were kept (run of `make ring` on the merged layout).
