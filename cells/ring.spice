* ring oscillator
.subckt ring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9

* control voltage to current
xmvi pg vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold keeps it conducting at 0.5 V
xrdeg src vss vss sky130_fd_pr__res_high_po_1p41 l=20 $ sets the gain, degeneration makes it linear
xmoff src nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset current mirrored from nbias
xrsup pg vss vss sky130_fd_pr__res_high_po_1p41 l=40 $ current that follows vdd

* starving bias
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode for the pmos starving sources
xmpm ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror into the nmos diode
xmnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ diode for the nmos starving sinks

* five stages
xs0 vdd vss pg ng a4 b4 a0 b0 ring_stage
xs1 vdd vss pg ng a0 b0 a1 b1 ring_stage
xs2 vdd vss pg ng a1 b1 a2 b2 ring_stage
xs3 vdd vss pg ng a2 b2 a3 b3 ring_stage
xs4 vdd vss pg ng a3 b3 a4 b4 ring_stage

* band bank on every node
xka0 a0 vss b0 b1 b2 ring_bank
xkb0 b0 vss b0 b1 b2 ring_bank
xka1 a1 vss b0 b1 b2 ring_bank
xkb1 b1 vss b0 b1 b2 ring_bank
xka2 a2 vss b0 b1 b2 ring_bank
xkb2 b2 vss b0 b1 b2 ring_bank
xka3 a3 vss b0 b1 b2 ring_bank
xkb3 b3 vss b0 b1 b2 ring_bank
xka4 a4 vss b0 b1 b2 ring_bank
xkb4 b4 vss b0 b1 b2 ring_bank

* phase buffers
xp0 vdd vss a0 p0 phase_buffer
xp1 vdd vss b1 p1 phase_buffer
xp2 vdd vss a2 p2 phase_buffer
xp3 vdd vss b3 p3 phase_buffer
xp4 vdd vss a4 p4 phase_buffer
xp5 vdd vss b0 p5 phase_buffer
xp6 vdd vss a1 p6 phase_buffer
xp7 vdd vss b2 p7 phase_buffer
xp8 vdd vss a3 p8 phase_buffer
xp9 vdd vss b4 p9 phase_buffer

* wire loads (estimates)
cwpg pg vss 5f
cwng ng vss 5f
cwsrc src vss 2f
.ends ring
