* flat ring with an unnamed net (written by noise_ring_flat.py)
.subckt ring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5
X0 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 m=8
X1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.33 l=0.5 m=16
X2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.5 m=32
X3 sum nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.63 l=4 m=8
X4 src vss vss sky130_fd_pr__res_high_po_0p35 l=43 m=1
X5 sum vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=8
X6 xkt0_s0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X7 xkt0_s0 t0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.1 m=1
X8 p5 xp5_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
X9 xp5_mid c2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1
X10 p4 xp4_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
X11 xp4_mid t1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1
X12 p3 xp3_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
X13 xp3_mid c0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1
X14 p2 xp2_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
X15 xp2_mid t2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1
X16 p1 xp1_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
X17 xp1_mid c1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1
X18 p0 xp0_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
X19 xp0_mid t0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1
X20 t2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
X21 c2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
X22 xs2_hnb ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
X23 t2 c1 xs2_hnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X24 t2 c1 xs2_hpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X25 xs2_hpb pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1
X26 xs2_hna ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
X27 c2 t1 xs2_hna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X28 c2 t1 xs2_hpa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X29 xs2_hpa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1
X30 c1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
X31 t1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
X32 xs1_hnb ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
X33 c1 c0 xs1_hnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X34 c1 c0 xs1_hpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X35 xs1_hpb pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1
X36 xs1_hna ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
X37 t1 t0 xs1_hna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X38 t1 t0 a_120_340# vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X39 a_120_340# pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1
X40 c0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
X41 t0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
X42 xs0_hnb ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
X43 c0 c2 xs0_hnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X44 c0 c2 xs0_hpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X45 xs0_hpb pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1
X46 xs0_hna ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
X47 t0 t2 xs0_hna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
X48 t0 t2 xs0_hpa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X49 xs0_hpa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1
Cw0 t0 vss 12f
Cw1 xs0_hpa vss 2f
Cw2 xs0_hna t1 0.1f
Cw3 pg vss 10f
Cw4 xs1_hpa vss 2f
.ends ring
