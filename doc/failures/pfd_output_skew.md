# PFD complementary outputs skewed under the pump load

## Failure

The pump bench at tt and 125 °C (schematic, `cells/pfd.spice` driving `cells/cp.spice` and the lock detector's sampler flops) gave `edge_skew_ps = 17.5`. upb rose 17.5 ps before up fell and fell 7.7 ps before up rose. The same PFD with 10 fF on each output had stayed within 10 ps.

## Cause

upb is taken through a pass gate and one inverter, up through two inverters, and the pass gate was sized against equal 10 fF loads. The real loads differ: up drives the pump's NAND and a sampler's D pin, upb the pump's NOR. The pass gate's nfet carries the falling edge of its output, so a wide nfet made the rise of upb early.

## Fix

The pass gate was resized to a 1.5/0.15 pfet, which carries the rising edge of its output, and a 0.42/0.3 nfet, which carries the falling edge. A first resize with a 1/0.15 pfet brought the skew within 6.2 ps at tt 125 °C, ss and ff, but upb then fell 19.4 ps after up rose at ss, 1.71 V and −40 °C, so the pfet was widened again. Both sizes were checked with the pump, bias and sampler flops as load before the pump bench was rerun. The pump bench prints the largest distance of an upb, dn or dnb edge from its up edge as `edge_skew_ps`. After the second resize it gave 6.3 ps at tt, 11.6 ps at ss and 13.2 ps at ff, and 3.4 to 15.8 ps at the other temperature end of each corner. The largest part left is upb leading up by 11 to 16 ps at ff, where the pass gate is faster than an inverter.
