* Tristate phase-frequency detector

* Resettable TSPC flop, data tied high
* state rises on a clk rising edge and falls while rst is high
.subckt pfd_flop vdd vss clk rst state
* arm node x
xmp1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair pulls x up within a ref half period
xmp2 x rst n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmp1
xmn1 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ first stage of the reset path, kept fast

* evaluate node y
xmp3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls y up on reset against the keeper
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair sets clk to state delay
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmn2

* state inverter
xmp4 state y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives nand, keeper and both output paths
xmn4 state y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xmp4 for equal edges

* Hold y statically while x and clk leave it floating. The keeper is long and
* narrow so the evaluate stack and xmp3 overpower it by about ten to one.
xmp5 y state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xmn5 y state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper

* wire load estimates
cx x vss 1f
cy y vss 1.5f
cs state vss 2f
.ends

* Complementary output driver with matched edges
* out follows state through two inverters, outb through a pass gate and one inverter
.subckt pfd_driver vdd vss state out outb
xmp1 mid state vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ first inverter of the true path
xmn1 mid state vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ half of xmp1
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pump steering gates, lock detector and wire, up to 15 fF
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xmp2

* pass gate matches the first inverter delay
xmp3 pass vss state vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, wide so the fall of outb keeps up with the rise of out at ss and -40 C
xmn3 pass vdd state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on, long so the rise of outb lines up with the fall of out under the pump load
xmp4 outb pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same drive as the true output
xmn4 outb pass vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xmp4

* wire load estimates
cmid mid vss 1f
cpass pass vss 1f
cout out vss 3f
coutb outb vss 3f
.ends

.subckt pfd vdd vss ref fb up upb dn dnb
xflopup vdd vss ref rst stateup pfd_flop
xflopdn vdd vss fb rst statedn pfd_flop

* Reset: nand and one inverter
xmp1 nand stateup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xmp2 nand statedn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xmn1 nand stateup nmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, twice a unit inverter
xmn2 nmid statedn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn1
xmp3 rst nand vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset gates of both flops
xmn3 rst nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xmp3

* Output drivers
xdrvup vdd vss stateup up upb pfd_driver
xdrvdn vdd vss statedn dn dnb pfd_driver

* wire load estimates
cnand nand vss 1f
cnmid nmid vss 0.5f
crst rst vss 2f
.ends
