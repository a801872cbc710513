* ring stage
.subckt ring_stage vdd vss pstarve nstarve ina inb outa outb

* true inverter
xmpsa hpa pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ starving source, twice minimum length for flicker noise and matching
xmpwa outa ina hpa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch, sized so the starving device sets the current
xmnwa outa ina hna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, sized so the starving device sets the current
xmnsa hna nstarve vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starving sink, twice minimum length for flicker noise and matching

* complement inverter
xmpsb hpb pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmpsa
xmpwb outb inb hpb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xmpwa
xmnwb outb inb hnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmnwa
xmnsb hnb nstarve vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xmnsa

* cross-coupled latch
xmpla outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, holds the pair complementary without stalling the edge
xmnla outa outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, balanced against xmpla
xmplb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xmpla
xmnlb outb outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmnla

* wire loads (estimates)
cwa outa vss 2f
cwb outb vss 2f
cwpa hpa vss 0.5f
cwpb hpb vss 0.5f
cwna hna vss 0.5f
cwnb hnb vss 0.5f
.ends ring_stage
