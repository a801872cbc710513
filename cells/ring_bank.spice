* ring band bank
.subckt ring_bank node vss b0 b1 b2

* binary capacitors
xc0 s0 node sky130_fd_pr__cap_mim_m3_1 w=1 l=2.1 $ one unit, about 6 % of the node at code 0, so adjacent bands stay within 7 %
xc1 s1 node sky130_fd_pr__cap_mim_m3_1 w=1 l=4.35 $ two units
xc2 s2 node sky130_fd_pr__cap_mim_m3_1 w=1 l=8.85 $ four units

* switches to ground
xms0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on resistance well below the edge time
xms1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
xms2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor
.ends ring_bank
