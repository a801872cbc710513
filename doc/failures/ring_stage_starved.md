# Ring stage not starved at ss and 125 °C

## Failure

The next ring needs a stage whose frequency follows its starving current at every corner, with an exponent γ = d ln f / d ln I (at a fixed band, at 750 MHz) above 0.8 at ss and 125 °C as well as at ff and −40 °C. No stage tried here reaches it at ss and 125 °C. The best candidate, kept beside the ring in `cells/` for the next round and not taken into it, gives γ = 0.74 there against 0.93 at ff and −40 °C and 0.82 at tt.

## How it was measured

These are quick schematic transients of the five stages alone, not the sign-off benches. Each deck holds the five stages, a band bank and a phase buffer with 30 fF on every node, and the two starving references (sixteen nmos units and eight pmos units, each 1/8.8 of a sink or source) fed by bench current sources at a 2:1 ratio. The nmos reference current steps over nine values from 0.5 to 3.5 mA (a factor of 1.27 apart), each a 12 ns transient with a 10 ps step, and the frequency is ringsim's mean over the rising mid-rail crossings of p0. γ is the local slope of ln f against ln I, read at the current that gives 750 MHz, and is good to about ±0.03 on this grid (the present stage gave 0.555 and 0.58 on two grids). Pushing is the change of frequency with vdd at that fixed reference current, from 1.71 to 1.8 V at ss, and from 1.8 to 1.89 V at tt and ff. The band is 3 at tt, 0 at ss and 7 at ff, as the search keeps them now. Every ring node carries 12 fF of wire. A corner run takes 30 to 70 CPU seconds.

## Attempts

Sizes are relative to the present stage (switches pfet 20/0.15 and nfet 10/0.15, starving source 73.4/0.5 and sink 14.6/0.5, latch 1 and 0.5 at L = 0.3, bank unit 1 × 2.1 µm). Pushing is in MHz/V, power is the ring with its buffers at 750 MHz.

| Attempt | Stage | γ ss 125 °C | Pushing ss | γ ff −40 °C | Pushing ff | Power ss (mW) |
|---|---|---|---|---|---|---|
| 0 | present stage | 0.56 | +169 | 0.82 | −7 | 6.8 |
| 1 | starving devices at L = 1, same W | 0.42 | +414 | | | 6.3 |
| 2 | switches halved | 0.46 | +298 | | | 5.1 |
| 3 | switches halved, starving W doubled | 0.52 | +210 | | | 4.4 |
| 4 | switches halved, starving W × 0.6 | 0.36 | +410 | | | 6.0 |
| 5 | starving W × 0.6 | 0.43 | +318 | | | 7.9 |
| 6 | switches and starving W doubled | 0.70 | +51 | | | 9.5 |
| 7 | low-threshold nfet switch | 0.65 | +58 | | | 6.5 |
| 8 | as 6, low-threshold nfet switch, latch halved, bank unit halved (candidate) | 0.74 | −69 | 0.93 | −307 | 8.8 |
| 9 | as 8 at 2.5 times | 0.75 | −110 | 0.93 | −318 | 10.1 |
| 10 | as 7 at three times, present latch and bank | 0.76 | −110 | 0.95 | −320 | 11.8 |
| 11 | as 8, pfet switch 60 | 0.71 | −58 | | | 10.9 |
| 12 | as 8, latch at minimum size and L = 0.5 | 0.73 | −80 | | | 8.8 |
| 13 | as 8, low-threshold pfet switch 60/0.35 | 0.63 | | | | (690 MHz at 3.5 mA) |
| 14 | as 8, starving devices at L = 1 with W/L held | 0.63 | +72 | | | 6.2 |
| 15 | as 8, starving devices at L = 1, same W | 0.60 | +240 | | | 5.7 |
| 16 | as 14, cascodes (pfet 60/0.15, nfet 30/0.15) with gates 0.9 V from the rails | 0.16 | −206 | | | 12.1 (459 MHz at 3.5 mA) |
| 17 | as 16, gates 1.1 V from the rails | 0.23 | −97 | | | 7.2 |
| 18 | as 17, cascodes twice as wide | 0.25 | +528 | | | 6.7 (1071 MHz at 0.5 mA) |

The committed cells, run in the same deck from its operating point instead of the forced start, gave γ = 0.73 and −86 MHz/V at ss and 125 °C. The candidate at tt and 25 °C gives γ = 0.82 and −198 MHz/V at 9.6 mW. Attempt 14 at ff and −40 °C oscillated from the forced start only above 3 mA (1873 MHz), so it has no figure there. A bank unit of a quarter (0.53 µm) is below the MIM's least length and was not run.

## Cause

At ss, 125 °C and 1.71 V, the switch threshold and the starving device's saturation voltage leave little of the supply for the edge, so near 750 MHz the switch shares the edge with the starving device. Everything that gives the switch more headroom or more drive for its load raised γ at ss: a wider starving device (lower saturation voltage), wider switches (the fixed 12 fF wire and the buffer become a smaller share of the node), a low-threshold nfet switch, a lighter latch and bank. Everything that raised the starving device's saturation voltage lowered γ and drove the pushing positive (attempts 1, 4, 5, 15). Past twice the present size the gains are small (0.74 to 0.76 from two to three times) while the power grows with the size.

Once the stage is starved, its pushing at a fixed current tends to −f/V (about −300 MHz/V at ff, −198 at tt, −69 at ss for the candidate). The pushing then has one sign at every corner, though not one size.

A long starving device with its W/L held (attempt 14) puts about four times the drain capacitance on the node between it and the switch. That node then acts as a reservoir, so the ring runs 750 MHz at less than half the current, but the edge follows that node's voltage rather than the current and γ falls to 0.63. Long starving devices, and with them long references for flicker, cost γ in this topology.

The cascodes of attempts 16 to 18 had their gates at a fixed voltage from the rail, not at a voltage that follows the reference current. The cascode then sets the current itself (its gate-source voltage is fixed), so the ring no longer follows the reference and γ fell to 0.16 to 0.25. This rules out that bias, not the cascode.

## Next

- A short cascode between each long starving device (L of 1 to 2 µm) and its switch, with its gate from a cascoded reference that carries the same current density (a fixed gate voltage failed in attempts 16 to 18), to hide the long device's drain capacitance from the edge. The cascode takes its own saturation voltage from the headroom that limits γ at ss, so it must be wide and run at a low current density.
- The candidate's switches at 2.5 times with the cascode, since the size gain flattened near 0.75 without it.
- The bias and band plan set again for the candidate (its references scaled with its starving devices), then the vco, ring and noise benches.
