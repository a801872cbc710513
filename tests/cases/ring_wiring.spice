* ring with wiring
.subckt bias a b
C1 a b 5f
.ends bias
.subckt ring vdd vss t0 c0 t1 c1 t2 c2 t3 c3 t4 c4
Cw0 t0 vss 2f
Cw1 t0 c0 1e-15
Cw2 c4 vss 3.5e-15
Cw3 t1 t2 0.5f
.ends ring
