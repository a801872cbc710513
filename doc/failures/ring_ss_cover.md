# Band cover and hold missed at ss

## Failure

With a 50 kΩ degeneration resistor in the V-to-I, the vco bench at ss and 125 °C gave `cover_margin_mhz` = −1.4 and `hold_margin_v` = −0.011 (schematic). Band 1 ran from 721 to 829 MHz across the window and band 2 from 676 to 778 MHz, so neither spanned 720 to 780 MHz, and the search kept band 1 at 774 MHz, 3 % above the lock point.

## Cause

At ss the ring is slow and partly limited by its switches, so the gain fell to 91 to 183 MHz/V. Each band then spanned about 110 MHz, only a little more than the 60 MHz cover plus one 7 % band step, so a corner that puts 750 MHz between two bands misses.

## Fix

The degeneration resistor was cut to 40 kΩ (l = 43 µm) and the nbias offset device narrowed from 4.5 to 3.9 µm to keep the tt frequency. The gain at ss rose to 131 to 241 MHz/V. The same change raises the gain at ff and −40 °C above 450 MHz/V, which is listed as a miss.
