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

Not drawn yet. The track topology study below finds the cause in the stage's own wiring, which couples each stage's c input to its t output but not its t input to its c output, and in the two ends of the bundle. Its netlist edits point to the drawn track order with the neighbour coupling graded towards both ends of the bundle by vss strips along part of each gap, which brings the nominal error at tt from 3.94 to 1.5 to 1.8 ps for about 1.5 % of speed. The next layout round should draw that, fitted again on its own extraction, and take the speed back from the phase buffers' first inverter. The row `phase_spacing` stands in `signoff/pending` with 12.04 ps until then.

## Track topology study

Further netlist edits on the joined netlist of attempt 7 emulate other track bundles. Every edit changes capacitors only, and every run is the ring bench at tt with no mismatch samples unless a corner is named. The edits take the track part of each neighbour pair (8.48 fF, the pair's value less the 0.47 fF of a crossing and less the stage's own coupling) off the nine drawn neighbour pairs and the shields' share (8.4 fF above the 11.7 fF of a middle track) off t0 and c4. They then put those parts on the pairs and end tracks of the new bundle. A shielded gap puts its track part to vss on both of its nodes, and a reduced coupling moves the difference to vss on both nodes, so every node keeps its total capacitance. Link Ln below is the coupling between phase pn and the next phase (L9 joins p9 to p0). o_identity differs from the unedited netlist by at most 0.08 fF in any capacitor and gives 4.26 ps against 3.94 ps, which shows how closely the spacing follows the coupling. The frequency column is the kept band's frequency at the mid tap (0.85 V at tt), which the bench prints before it tunes vctrl.

| Run | Edit of the extracted netlist | Nominal error (ps) | Band | vctrl (V) | MHz at mid tap |
|---|---|---|---|---|---|
| o_identity | drawn order, with the nine track parts made equal | 4.26 | 5 | 0.848 | 749.5 |
| x1_adjacent (earlier) | vss shield between every pair of tracks | 3.57 | 3 | 0.856 | 747.6 |
| s_shields_crossings | shield between every pair, and the 0.47 fF of every crossing to vss | 7.59 | 3 | 0.826 | 755.9 |
| o_step2 | order p0 p2 p4 p6 p8 p1 p3 p5 p7 p9 | 3.91 | 3 | 0.810 | 760.0 |
| o_step3 | order p0 p3 p6 p9 p2 p5 p8 p1 p4 p7 | 3.28 | 3 | 0.859 | 746.9 |
| o_evenpairs | drawn order with shields after p1, p3, p5 and p7, so only L0, L2, L4, L6 and L8 are neighbours | 31.04 | 4 | 0.814 | 759.6 |
| o_rot5 | drawn order for half the length, then rotated by five tracks | 9.63 | 5 | 0.847 | 749.8 |
| o_equal | drawn order, gaps set so that the nine links carry the same total | 9.64 | 5 | 0.848 | 749.8 |
| o_rot10 | ten equal segments, each rotated by one track, so every link carries 0.9 of a track part (closed bundle) | 7.48 | 5 | 0.848 | 749.7 |
| d_rot10_sym | o_rot10 with the stage's own 1.76 fF of L1, L5, L7 and L9 to vss | 0.49 | 5 | 0.865 | 745.1 |
| p_l4, p_l5 | o_identity with 2 fF more on L4, on L5 | 5.82, 3.73 | 5 | 0.844 | 750.7 |
| o_taper3 | o_identity with links changed by −2.41, −2.61, −0.79, +0.95, +0.94, −0.41, −0.62, −2.21, −2.46 fF (L0 to L8) | 2.10 | 5 | 0.870 | 743.6 |
| o_taper1 | o_identity with links changed by −3.75, −4.07, −1.36, +0.42, +0.58, −1.30, −1.23, −3.69, −3.90 fF | 1.50 | 5 | 0.890 | 738.4 |
| o_taper1b | o_taper1 with a second correction step (−5.03 to −0.24 fF) | 0.98 | 4 | 0.826 | 755.9 |
| o_partial | o_identity with L0, L1, L7 and L8 lowered by 3.82 fF and L2, L5 and L6 by 1.27 fF (45 % and 15 % of a track part) | 1.83 | 4 | 0.807 | 761.7 |

The orders in which no two neighbours switch together (o_step2, o_step3) and the shields between every pair of tracks all keep about the error of the drawn ring and lose two bands. Taking the crossings to vss as well doubles the error. The reason is that the error does not come from the tracks alone. The stage's own wiring couples its c input to its t output by 1.76 fF (c4 to t0, c0 to t1, c1 to t2 and c2 to t3) and never its t input to its c output, and stage 4 has no such coupling but carries about 1.4 fF more to vss on t4 and c3. On a bundle whose links are all equal (o_rot10) this asymmetry alone gives a spacing that alternates by ±6.5 ps between t-to-c and c-to-t steps. Removed as well (d_rot10_sym), the error falls to 0.49 ps at band 5, below the 0.89 ps of every coupling to vss, which suggests that a neighbour one phase away pulls the two phases towards equal spacing.

The alternation follows the difference between the summed coupling of the even links (L0, L2, L4, L6, L8) and of the odd links, by about 0.9 ps per fF, and one link alone moves the spacings by up to 1.2 ps per fF (p_l4, p_l5). In the drawn order the missing link L9 (2.25 fF against about 10 fF) nearly balances the stage's four couplings of 1.76 fF, so the drawn ring keeps only the error at the ends of the bundle. Any order or rotation that closes L9 or loads the even links more (o_equal, o_rot5, o_evenpairs) throws that balance off.

The link changes of o_taper3 and o_taper1 come from a least-squares fit of the two measured link responses (p_l4, p_l5, each shifted by two phases for the other links) to the spacings of o_identity, with a penalty on the size of the change. They weaken the coupling near both ends of the bundle and keep or slightly raise it in the middle. o_taper1 and o_partial (see Recommendation) at the three corners, against the unedited joined netlist, give the following.

| Corner | Drawn ring (ps) | o_taper1 (ps) | o_partial (ps) | Band kept | vctrl, drawn / o_taper1 / o_partial (V) | MHz at mid tap, drawn / o_taper1 / o_partial |
|---|---|---|---|---|---|---|
| ss | 3.59 | 2.35 | 2.65 | 0, 0, 0 | 0.927 / 1.006 / 1.010 | 727.7 / 715.3 / 714.8 |
| tt | 3.94 | 1.50 | 1.83 | 5, 5, 4 | 0.849 / 0.890 / 0.807 | 749.5 / 738.4 / 761.7 |
| ff | 4.50 | 2.05 | 1.91 | 7, 7, 7 | 0.592 / 0.615 / 0.616 | 889.1 / 875.9 / 875.4 |

Over the 20 mismatch samples at tt (`--samples 20`), o_taper1 gives 4.62 to 11.28 ps, the worst at sample 9, against 5.58 to 12.04 ps for the drawn ring. Sample 2, the drawn ring's worst, falls from 12.04 to 10.74 ps. o_partial gives 4.95 to 11.51 ps over the same samples, again the worst at sample 9. The row would pass by 0.72 and 0.49 ps only, so the devices' mismatch remains the larger share of the error.

## Recommendation

The track topology with the least error for the least speed is the drawn order (p0 to p9, shields at both ends) with graded coupling between neighbours. Each gap keeps its full neighbour coupling in the middle of the bundle and gives up part of it towards the ends, where a vss strip along part of the gap's length takes over that share, so that every node keeps the same capacitance and the node wire spread stays within 1 fF. The edits assume that a strip takes over exactly the coupling it removes, which the extraction of a drawn strip has to confirm. o_partial rounds the fit to such strips, about 45 % of the length in the two outer gaps at each end (L0, L1, L7, L8) and about 15 % in L2, L5 and L6, with none in L3 and L4. It gives 1.83 ps at tt, 2.65 ps at ss and 1.91 ps at ff, against 1.50, 2.35 and 2.05 ps for o_taper1, which also raises L3 and L4 by about 0.5 fF. One link moves the spacings by about 1 ps per fF, and the strips change the crossings too, so the strip lengths must be fitted again on the next extraction.

o_taper1 costs about 1.5 % of speed at every corner (11 MHz at tt, 12 MHz at ss, 13 MHz at ff at the mid tap), a third of a band step, and the ring keeps its band at all three corners. o_partial costs a little more at tt, where band 5 falls below 738.3 MHz at the mid tap and the search keeps band 4. Shields between every pair of tracks cost two bands at tt for 3.57 ps, which is about 10 % or 70 MHz by the mean band step of 4.9 % at tt (an estimate from the range of 1.4 over seven steps, not a run). The half-width first inverter of the phase buffers gave about 5 % in the sizing study of the drawn ring's range, which covers the graded gaps but not the full shields. That change alters device sizes and was not emulated. At ss the ring already runs in band 0, where o_taper1 needs 1.006 V of vctrl, so the speed has to be taken back there before the graded gaps go in.

A symmetric stage, whose t input couples to its c output as its c input couples to its t output, would remove the alternation at its source, but with it the drawn order loses its balance. It then needs a closed bundle (o_rot10 with a symmetric stage gives 0.49 ps), which a layout cannot draw in one plane without crossing the bundle many times.
