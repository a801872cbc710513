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
