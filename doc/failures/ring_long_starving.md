# Long starving devices changed the ring

## Failure

To cut the flicker of the nmos reference (xmnd, 47.9 ps of the 63.7 ps estimate at tt), the references and every stage's starving devices were lengthened together so their ratio would hold over corners. With the sinks and xmnd at L = 2.5 (W scaled to keep W/L), the path at four times its current and the offset mirror at L = 3, quick schematic sweeps of bands 0 and 7 with the bias cell gave:

| Corner, temperature | Band 0 at 0.85 V, old ring (MHz) | Band 0 at 0.85 V, long sinks (MHz) |
|---|---|---|
| tt, 25 °C | 904 | 1543 |
| ss, −40 °C | 814 | 1159 |
| ff, −40 °C | 1025 | 1978 |

With the sink width cut to 0.6 of that (the same L), the frequency came back to the old ring's at tt, but the ring then ran 13 % faster at 125 °C than at −40 °C at ff and ss, and the gain of band 0 at ss and −40 °C fell to 165 MHz/V against the 200 MHz/V floor of the gain at lock. With the offset mirror removed, band 0 at ss and −40 °C still gave only 144 MHz/V. Sinks at L = 1.5 ran 25 % slower and missed 750 MHz at ss and −40 °C in band 0.

## Cause

The ring is partly limited by its switches, and the drain capacitance of a starving device acts as a local reservoir for the switch at each edge. Its size, not only the starving current, sets the edge. A longer sink with the same W/L has about five times that capacitance, so the ring's speed, its temperature coefficient and its gain at the slow corner all moved with it.

## Fix

The stages were kept as they were (their starving devices were later widened by 1.1 for the wire loads). The references and the whole V-to-I path were instead built from whole units of their old sizes, eight of each (sixteen for xmnd), which keeps every DC ratio and node voltage of the path and so the band plan, and cuts the references' flicker by their gate area. This costs about 3.4 mW at tt. Further cuts in the references' flicker need the stages redesigned with the band plan.
