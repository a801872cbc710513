# No band slow enough at ff

## Failure

After the starving devices went to L = 0.5, the vco bench at ff (1.89 V) gave `cover_margin_mhz` = −64 and `hold_margin_v` = −0.34 at 125 °C, and `hold_margin_v` = −0.21 at −40 °C (schematic). The slowest band, code 7, ran at 900 MHz at the mid tap at 125 °C and 841 MHz at −40 °C, while tt kept band 5 at 752 MHz and ss kept band 2.

## Cause

At a fixed starving current the ring runs about 1.5 times faster at ff than at ss. At ss it is still partly limited by its switches, and at ff it is fully starved and its frequency follows the current. The longer starving devices made the ring more current-limited at ff, which widened the spread beyond the 1.45 range of the band bank. At ff the plain nbias mirror also grows faster with temperature than the subtracted injection current, so ff drifts by about 7 % from −40 to 125 °C while tt and ss stay within 1 %.

## Fix

The mirror gain from the sum into the starving references was cut from 4 to 3.5, which moves every band down by about 11 %. With that change alone the vco bench gave `hold_margin_v` = +0.024 at ff and −40 °C but −0.076 at 125 °C, with 8 to 9 % drift. The plain mirror was then cut from 0.825:1 to 0.575:1 of nbias and the long low-threshold offset widened from 4.45 to 5.24 µm, which moves the temperature coefficient down by about 4 % at both tt and ff. That gave +0.029 V at −40 °C and −0.037 V at 125 °C, with 4.3 to 4.5 % drift, so the gain was cut again to 3.35, about 4 % slower. ss then uses the faster bands and tt the middle ones, so 750 MHz no longer sits in the slower half of the bands at tt. Narrowing the process spread itself needs a current that is larger at ss than at ff without a supply dependence, which the present bias parts cannot give, so that stays open.
