* stage, extracted
.subckt stage a b y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.15
X2 y b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X3 y b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3
+ ps=2.6 w=2 l=0.3
X4 y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X6 vss y sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw0 y vss 1.5e-15
.ends stage
