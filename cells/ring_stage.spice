* ring stage
.subckt ring_stage vdd vss pstarve nstarve ina inb outa outb

* true inverter
xmpsa hpa pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=127.44 l=0.5 ad=36.96 as=36.96 pd=255.5 ps=255.5 $ starving source, 15.3 xmpd units, widened 1.736 times for the 59 fF of extracted wire on each node
xmpwa outa ina hpa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ switch, sized so the starving device sets the current
xmnwa outa ina hna vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch, sized so the starving device sets the current
xmnsa hna nstarve vss vss sky130_fd_pr__nfet_01v8 w=25.36 l=0.5 ad=7.354 as=7.354 pd=51.3 ps=51.3 $ starving sink, 15.3 xmnd units, widened 1.736 times with xmpsa

* complement inverter
xmpsb hpb pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=127.44 l=0.5 ad=36.96 as=36.96 pd=255.5 ps=255.5 $ matches xmpsa
xmpwb outb inb hpb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmpwa
xmnwb outb inb hnb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmnwa
xmnsb hnb nstarve vss vss sky130_fd_pr__nfet_01v8 w=25.36 l=0.5 ad=7.354 as=7.354 pd=51.3 ps=51.3 $ matches xmnsa

* cross-coupled latch
xmpla outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, holds the pair complementary without stalling the edge
xmnla outa outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, balanced against xmpla
xmplb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmpla
xmnlb outb outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmnla
.ends ring_stage
