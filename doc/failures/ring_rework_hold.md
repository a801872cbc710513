# Reworked ring lost the band hold

A reworked ring was tried for the oscillator rows and the jitter row. Its offset current came from nbias through a 2 kHz filter into two long low-threshold devices, its V-to-I was a 100/1 low-threshold device on about 17 kΩ, three range bits switched diode legs beside the nmos reference (eight ranges over 3:1 in current, chosen by the search count at band 3), and the band unit was cut to 1 × 1.4 µm. Every ring node carried 12 fF of estimated wire load from a folded floorplan sketch.

On the schematic (`signoff sim` of the vco and ring benches at each corner and both temperature ends) it met the band step (3.76 to 4.78 %), the largest gain (at most 387 MHz/V), cover, overlap, slope to chord and every ring row, and the noise estimate at tt fell to 26.0 ps. It missed the least gain (186.5 MHz/V at ss and 125 °C), the drift (3.11 to 6.54 %) and the supply pushing (+413 MHz/V at ss and −40 °C to −183 MHz/V at ff and 125 °C). The pushing moved the lock point at the supply ends so far that `band_hold` fell to −0.114 V at ss and −40 °C, a row that the present ring meets.

Three attempts at the pushing were made on that ring: an offset on a vdd-referred tap with the V-to-I's law (+690 to +910 MHz/V), an offset degenerated on nbias (drift 24 %), and supply injection (drift 13 %). A quick sweep with low-threshold stage switches brought the pushing at ss and −40 °C from +368 to −50 MHz/V, so the next attempt is a truly starved stage with a starving current that follows vdd in part.

The rework was not taken into the design, since it loses a met row. Only its bias filter was kept, which leaves every DC figure of the ring as it was.
