* small ring for the noise bench's netlist reader
.subckt ring_stage vdd vss pstarve nstarve ina inb outa outb
xmp hp pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
xmn hn nstarve vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends ring_stage
.subckt phase_buffer vdd vss in out
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends phase_buffer
.subckt ring_bank node vss b0 b1 b2
xc0 s0 node sky130_fd_pr__cap_mim_m3_1 w=1 l=2
.ends ring_bank
.subckt ring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
xmvi sum vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 $ V-to-I
xrdeg src vss vss sky130_fd_pr__res_high_po_0p35 l=43
xmoff sum nbias vss vss
+ sky130_fd_pr__nfet_01v8_lvt w=5 l=4
xmnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.5
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
xs0 vdd vss pg ng t4 c4 t0 c0 ring_stage
xs1 vdd vss pg ng t0 c0 t1 c1 ring_stage
xs2 vdd vss pg ng t1 c1 t2 c2 ring_stage
xs3 vdd vss pg ng t2 c2 t3 c3 ring_stage
xs4 vdd vss pg ng t3 c3 t4 c4 ring_stage
xkt0 t0 vss b0 b1 b2 ring_bank
xp0 vdd vss t0 p0 phase_buffer
xp1 vdd vss c1 p1 phase_buffer
xp2 vdd vss t2 p2 phase_buffer
xp3 vdd vss c3 p3 phase_buffer
xp4 vdd vss t4 p4 phase_buffer
xp5 vdd vss c0 p5 phase_buffer
xp6 vdd vss t1 p6 phase_buffer
xp7 vdd vss c2 p7 phase_buffer
xp8 vdd vss t3 p8 phase_buffer
xp9 vdd vss c4 p9 phase_buffer
.ends ring
