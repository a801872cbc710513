# Phase spacing of the drawn ring

## Failure

On the schematic ring the ten phases were 0.75 ps apart from ideal at tt, and the worst of 20 mismatch samples was 6.92 ps. On the drawn ring (attempt 7 of the failure note on the drawn ring's speed) the nominal error at tt is 3.94 ps, and the worst of the 20 samples of the whole sign-off run is 12.04 ps (sample 2) against the 12 ps limit. The other 19 samples lie between 5.58 and 11.55 ps. The nominal spacings at tt run from 129.9 to 136.8 ps in a pattern that repeats in every sample, so about 3 to 4 ps of each sample's error is systematic and comes from the layout.

## Cause

Every node carries the same wire within 0.35 fF, but not the same kind of wire. A node couples about 10 fF to each neighbouring track, a few fF to the stubs that cross it, and the rest to vss. A neighbour that switches during the node's own edge adds less load than vss does, and one that switches in the opposite direction adds more. The two end tracks (t0 and c4) have a vss shield on one side where the others have a node, and each stub crosses the other nine tracks at its own place in the bundle, so the effective load differs from node to node even though the capacitance does not.

Netlist edits on the joined netlist of attempt 7, run with the ring bench at tt (`signoff sim signoff/ring.toml ring --corner tt --samples 0` with `-D joined=` the edited netlist), show this:

| Edit of the extracted netlist | Nominal error at tt (ps) | Band kept |
|---|---|---|
| none | 3.94 | 5 |
| every capacitor between two ring nodes moved to vss at both ends | 0.89 | 4 |
| only the capacitors between complementary nodes (t and c of one stage) moved | 3.94 | 6 |
| every capacitor between non-complementary nodes moved | 1.02 | 3 |
| only the nine pairs of neighbouring tracks moved | 3.57 | 3 |
| only the crossings and other non-neighbour pairs moved | 6.92 | 5 |
| non-complementary capacitors scaled by 0.6 | 3.55 | 6 |
| non-complementary capacitors scaled by 0.6, the rest moved to vss | 1.93 | 4 |

With every coupling acting as a capacitor to vss the error falls to 0.89 ps, which is the stage's own asymmetry between its two halves. The neighbouring tracks and the crossings each leave a large error on their own, of opposite pattern, so neither alone sets it. Moving the coupling to vss also slows the ring by about two bands at tt, since a neighbour that switches with the node now counts in full.

## Attempts

1. Track pitch 1.5 µm in place of 1.0 µm (layout, `make ring`): node wiring 58.1 fF, spread 0.39 fF, but the nominal error rose to 4.41 ps, because the crossings' share grew against the neighbours'.
2. The netlist edits above, which locate the cause but are not layouts.

## Fix

Not found yet. The next layout round must give every node the same coupling, not only the same capacitance: a vss shield between every pair of tracks and stubs that cross only shields, or a track order in which no two neighbours switch together, with the speed that this costs taken back from the phase buffers' first inverter (half its width gave about 5 % at every corner in the sizing study of the drawn ring's range). The row `phase_spacing` stands in `signoff/pending` with 12.04 ps until then.
