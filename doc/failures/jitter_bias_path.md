# Jitter set by the bias path

The noise estimate at tt gave 204.5 ps against the specification's 15 ps on the ring of the first loop. The ring's offset current mirrored the beta multiplier's nbias, which moves the ring by 4.0 GHz/V, and the flicker of the bias cell's reference device put 114 nV/√Hz on nbias at 1 MHz.

The offset now follows nbias through a filter near 2 kHz, which cuts that device to 1.8 ps, and the estimate gives 26.0 ps. The rest is the flicker of the V-to-I mirrors, the range leg that is on and the nmos reference first (15.1 and 14.4 ps), then the summing diode and the offset device. These devices are 0.5 to 4 µm long, so their gate area is the next fix. The estimate lists the jitter of each device referred once to the starving gates, so the largest can be sized first.
