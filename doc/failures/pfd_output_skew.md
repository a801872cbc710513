# PFD complementary outputs skewed under the pump load

## Failure

The pump bench at tt and 125 °C (schematic, `cells/pfd.spice` driving `cells/cp.spice` and the lock detector's sampler flops) gave `edge_skew_ps = 17.5`. upb rose 17.5 ps before up fell and fell 7.7 ps before up rose. The same PFD with 10 fF on each output had stayed within 10 ps.

## Cause

upb is taken through a pass gate and one inverter, up through two inverters, and the pass gate was sized against equal 10 fF loads. The real loads differ: up drives the pump's NAND and a sampler's D pin, upb the pump's NOR. The pass gate's nfet carries the falling edge of its output, so a wide nfet made the rise of upb early.

## Fix

The pass gate's nfet was made 0.42/0.3 and its pfet kept at 1/0.15. With the pump and samplers as load the skew between up and the upb and dn edges came to within 6.2 ps at tt 125 °C, ss and ff in runs of the PFD, pump and bias. The pump bench prints the largest such distance as `edge_skew_ps`.
