# Forward-step low time at the worst ring duty

## Failure

The `muxsweep` bench was changed to drive every phase at the ring's largest allowed duty instead of the duty of its own buffers. A first run at tt (schematic, 750 MHz, 114 select changes, phases measured at a duty of 0.535) gave a least clk_div low time of 461.6 ps, 0.346 T, against the 0.35 T of `mux_pulse`. At a duty of 0.55 the same mux would give about 0.33 T.

## Cause

A forward step at phase duty D leaves a low time of (0.9 − D)T, which is 0.35 T at D = 0.55, so the row has no margin before the mux adds its own distortion. The mux made every clk_div high time about 20 ps longer than the high time of its phase, because its falling path from the phase to clk_div was slower than its rising path. That 20 ps came straight off the low time before each forward step.

## Fix

The two output inverters were resized so that clk_div falls early and its rising edge comes slightly later. In 75 ns runs with the idle code changing every 3.1 periods, the clk_div high time moved by the following amounts against the high time of its phase. The periods did not move.

| Attempt | xg16 wn, wp (µm) | xg17 wn, wp (µm) | tt, 25 °C | ff, −40 °C |
|---|---|---|---|---|
| first cut | 0.84, 2.0 | 2.0, 4.5 | +19 ps | not run |
| slower clk_div rise | 0.84, 2.0 | 2.5, 2.5 | −20 ps | not run |
| slower cc fall as well | 0.42, 2.5 | 2.5, 2.5 | −66 ps | not run |
| faster clk_div fall | 0.84, 3.0 | 4.0, 4.5 | −22 ps | −2 ps |
| faster fall, slower cc fall | 0.6, 3.0 | 4.0, 4.5 | not run | −18 ps |

With the fourth pair the sweep gave `pulse_min_t` of 0.3626 at tt and 0.3923 at ss and 125 °C, but 0.3485 at ff and −40 °C, where the skew had nearly gone. The fifth pair is the one drawn. With it the sweep gave 0.3813 at tt and 0.3601 at ff and −40 °C, with phases at a duty of 0.550 and every other mux row met. It has not been run at ss and −40 °C or at ff and 125 °C.
