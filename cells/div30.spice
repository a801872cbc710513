* Divide by 30
.subckt div30 vdd vss clk_div rstb tick strobe fb

* Divide by 5, states 000 100 110 011 001, self-correcting
xf1 vdd vss n1 clk_div rstb q1 q1b div30_dff
xf2 vdd vss q1 clk_div rstb q2 q2b div30_dff
xf3 vdd vss q2 clk_div rstb q3 q3b div30_dff
xg1 q2 q3 n1 vdd vss div30_nor2

* Divide by 2, toggles on the rise of q1
xf4 vdd vss t1b q1 rstb t1 t1b div30_dff

* Divide by 3 on tick, states 00 10 01, self-correcting
xf5 vdd vss n5 t1 rstb f1 f1b div30_dff
xf6 vdd vss f1 t1 rstb f2 f2b div30_dff
xg2 f1 f2 n5 vdd vss div30_nor2

* Strobe, high in state 001 while tick is high, ending at the fourth clk_div rise after tick
xg3 t1b q3b q2 sb vdd vss div30_nor3
xg4 sb so vdd vss div30_inv wn=0.42 wp=0.64
xg5 so strobe vdd vss div30_inv wn=1.0 wp=1.5

* Output drivers
xg6 t1 tb vdd vss div30_inv wn=0.42 wp=0.64
xg7 tb tick vdd vss div30_inv wn=1.0 wp=1.5
xg8 f1 fbb vdd vss div30_inv wn=0.42 wp=0.64
xg9 fbb fb vdd vss div30_inv wn=1.0 wp=1.5

* Wire loads (estimates)
cw1 clk_div vss 3f
cw2 q1 vss 1.5f
cw3 q2 vss 1f
cw4 q3 vss 1f
cw5 n1 vss 0.5f
cw6 t1 vss 1.5f
cw7 f1 vss 1f
cw8 f2 vss 0.5f
cw9 sb vss 0.5f
cw10 strobe vss 2f
cw11 tick vss 2f
cw12 fb vss 2f
.ends div30

* TSPC flip-flop, rising edge, asynchronous reset to q = 0
* The stage-2 precharge is gated by x, so y stays low while d holds 0 and the
* output node sees no pull-down race at the clock edge (no hold-zero glitch).
.subckt div30_dff vdd vss d clk rstb q qb
xm1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, charges x in half a period at ss
xm2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, small load on d
xm4 s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of y within the low phase at 1.6 GHz
xm5 y x s2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm4
xm6 y x s3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge of y sets clock-to-output
xm7 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm6
xm8 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives qb, output inverter and next-state gate
xm9 qb clk s4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, matched to xm8
xm10 s4 y s5 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm9
xm11 s5 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-down in reset, as xm9
xm12 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset pull-up, no contention with xm11 open
xm13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter, about 5 fF of fanout
xm14 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as xm13
cw1 x vss 0.3f
cw2 y vss 0.3f
cw3 qb vss 0.5f
.ends div30_dff

* Inverter
.subckt div30_inv a y vdd vss wn=0.42 wp=0.64
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance by fanout
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 1.5 times wn for equal edges
.ends div30_inv

* Two-input NOR
.subckt div30_nor2 a b y vdd vss
xm1 s a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high stack against one fanout flop
xm2 y b s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm1
xm3 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device pulls down
xm4 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xm3
.ends div30_nor2

* Three-input NOR
.subckt div30_nor3 a b c y vdd vss
xm1 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack, drives one inverter
xm2 s2 b s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm1
xm3 y c s2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm1
xm4 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, single device pulls down
xm5 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm4
xm6 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm4
.ends div30_nor3
