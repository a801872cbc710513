* Phase selection mux
.subckt mux vdd vss rstb p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 se0 se1 se2 so0 so1 so2 odd_req strobe clk_div

* Even and odd 5:1 muxes, outputs inverted
xeven vdd vss p0 p2 p4 p6 p8 se0 se1 se2 evenb mux_five
xodd vdd vss p1 p3 p5 p7 p9 so0 so1 so2 oddb mux_five
xg1 evenb even vdd vss mux_inv wn=0.84 wp=2.0
xg2 oddb odd vdd vss mux_inv wn=0.84 wp=2.0

* Retiming clock, NOR(even, odd)
* The NOR is fed from its own inverters, and its two NANDs have swapped
* inputs, so even and odd see a load that does not depend on the other phase.
* The inverters are sized for the retiming window at ss and -40 C, where the
* NOR takes about 150 ps from the later phase's fall.
xg3 even evenc vdd vss mux_inv wn=0.64 wp=1.5
xg4 odd oddc vdd vss mux_inv wn=0.64 wp=1.5
xg5 evenc oddc nb vdd vss mux_nand2 wn=0.84 wp=0.84 wpb=0.84
xg6 oddc evenc nb vdd vss mux_nand2 wn=0.84 wp=0.84 wpb=0.84
xg7 nb nclk vdd vss mux_inv wn=0.84 wp=2.0

* Capture odd_req at the clk_div rise marked by strobe
xg8 strobe strobeb vdd vss mux_inv
xg9 strobe odd_req strobeb q1 db vdd vss mux_aoi22
xg10 db d1 vdd vss mux_inv
xg11 rstb rst vdd vss mux_inv wn=0.64 wp=1.0
xf1 vdd vss d1 clk_div rst q1 q1b mux_dff

* Retime on NOR(even, odd), so sel moves only while both inputs are low
xf2 vdd vss q1 nclk rst sel selb mux_dff

* 2:1 mux, AND-OR of two equal NAND2 with the phase next to the output
* With both phases low, ge and go are high whatever sel does, and each is
* pulled up by its own phase input, so a change of sel in that window cannot
* reach clk_div. The select device sits next to ground so that it empties the
* inner node as soon as its gate is picked. With the select on top, that node
* was still charging through the select device at the first edge after a step,
* which made every stepped period 1 to 3 ps short at ss and -40 C.
* The select pull-up only holds the output of the gate that is not picked,
* so it is kept small to unload sel and selb for the retiming window.
xg12 even selb ge vdd vss mux_nand2 wn=1.0 wp=1.26 wpb=0.42
xg13 odd sel go vdd vss mux_nand2 wn=1.0 wp=1.26 wpb=0.42
xg14 ge go cs vdd vss mux_nand2 wn=0.64 wp=0.84 wpb=0.84
xg15 go ge cs vdd vss mux_nand2 wn=0.64 wp=0.84 wpb=0.84
* The output pair is skewed to end the clk_div high time early, by about 18 ps
* at ff and -40 C and more at the slower corners. A forward step at a 0.55
* phase duty leaves only 0.35 T low, and the skew gives that low time back at
* the cost of the longer high time.
xg16 cs cc vdd vss mux_inv wn=0.6 wp=3.0
xg17 cc clk_div vdd vss mux_inv wn=4.0 wp=4.5

* Wire loads (estimates)
cw1 evenb vss 1f
cw2 oddb vss 1f
cw3 even vss 1.5f
cw4 odd vss 1.5f
cw5 nclk vss 1f
cw6 sel vss 1f
cw7 selb vss 1f
cw8 q1 vss 1f
cw9 ge vss 0.5f
cw10 go vss 0.5f
cw11 cs vss 1f
cw12 clk_div vss 4f
.ends mux

* One 5:1 mux with its code decoder, five equal tristate inverters on one node
* Codes 0 to 4 pick a to e, codes 5, 6 and 7 pick a, b and c.
.subckt mux_five vdd vss a b c d e s0 s1 s2 yb

* Decode
xi0 s0 s0b vdd vss mux_inv
xi1 s1 s1b vdd vss mux_inv
xi2 s2 s2b vdd vss mux_inv
xm0 s2b s1b s0b m0b vdd vss mux_nand3
xm1 s2b s1b s0 m1b vdd vss mux_nand3
xm2 s2b s1 s0b m2b vdd vss mux_nand3
xm3 s2b s1 s0 m3b vdd vss mux_nand3
xm4 s2 s1b s0b m4b vdd vss mux_nand3
xm5 s2 s1b s0 m5b vdd vss mux_nand3
xm6 s2 s1 s0b m6b vdd vss mux_nand3
xm7 s2 s1 s0 m7b vdd vss mux_nand3
xk0 m0b m5b k0 vdd vss mux_nand2
xk1 m1b m6b k1 vdd vss mux_nand2
xk2 m2b m7b k2 vdd vss mux_nand2
xk3 m3b k3 vdd vss mux_inv
xk4 m4b k4 vdd vss mux_inv
xj0 k0 k0b vdd vss mux_inv
xj1 k1 k1b vdd vss mux_inv
xj2 k2 k2b vdd vss mux_inv

* Select
xa a k0 k0b yb vdd vss mux_tinv
xb b k1 k1b yb vdd vss mux_tinv
xc c k2 k2b yb vdd vss mux_tinv
xd d k3 m3b yb vdd vss mux_tinv
xe e k4 m4b yb vdd vss mux_tinv

* Wire loads (estimates)
cw1 yb vss 1.5f
cw2 k0 vss 0.5f
cw3 k1 vss 0.5f
cw4 k2 vss 0.5f
cw5 k3 vss 0.5f
cw6 k4 vss 0.5f
.ends mux_five

* Tristate inverter, input on the devices at the rails, enable next to the output
.subckt mux_tinv a en enb y vdd vss wn=0.6 wp=1.3
xm1 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ about 2.2 times wn for equal edges at ss and tt, which keeps the duty
xm2 y enb s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as xm1
xm3 y en s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two-high stack, edges matched to xm1
xm4 s2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xm3
.ends mux_tinv

* TSPC flip-flop, rising edge, asynchronous reset to q = 0 by rst high
* The stage-2 precharge is gated by x, so y stays low while d holds 0 and the
* output node sees no pull-down race at the clock edge (no hold-zero glitch).
* Reset holds y low, which sets qb high through xm9 without a clock and keeps
* the stage-3 stack at two devices.
.subckt mux_dff vdd vss d clk rst q qb
xm1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, charges x in half a period at ss
xm2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, small load on d
xm4 s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high precharge of y, done within 0.2 ns at ss
xm5 s3 x s2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm4
xm6 y rst s3 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm4, opens the precharge in reset
xm7 y x s4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge of y sets clock-to-output
xm8 s4 clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm7
xm9 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 2:1 enables and the output inverter, about 8 fF
xm10 qb clk s5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high stack, fall matched to the xm9 rise
xm11 s5 y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm10
xm12 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset pull-down of y, no contention with xm6 open
xm13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter, 2:1 enables of about 6 fF
xm14 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm13
cw1 x vss 0.3f
cw2 y vss 0.3f
cw3 qb vss 0.5f
.ends mux_dff

* Inverter
.subckt mux_inv a y vdd vss wn=0.42 wp=0.64
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance by fanout
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 1.5 times wn for equal edges
.ends mux_inv

* Two-input NAND, a next to the output
.subckt mux_nand2 a b y vdd vss wn=0.64 wp=0.64 wpb=0.64
xm1 y a s vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two-high stack, set per instance
xm2 s b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xm1
xm3 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ single device pulls up
xm4 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)} $ as xm3, smaller where b only holds y high
.ends mux_nand2

* Three-input NAND
.subckt mux_nand3 a b c y vdd vss wn=0.64 wp=0.42
xm1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ three-high stack, set per instance
xm2 s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xm1
xm3 s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xm1
xm4 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ single device pulls up
xm5 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as xm4
xm6 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as xm4
.ends mux_nand3

* AND-OR-invert, y = !(a b + c d)
.subckt mux_aoi22 a b c d y vdd vss
xm1 y a s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack, one inverter of fanout
xm2 s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm1
xm3 y c s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm1
xm4 s2 d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm1
xm5 s3 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, not timing critical
xm6 s3 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm5
xm7 y c s3 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm5
xm8 y d s3 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm5
.ends mux_aoi22
