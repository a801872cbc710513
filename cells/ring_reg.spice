* Ring supply regulator
* vring carries the ring's stages, reference diodes and phase buffers at 1.5 V, and vtop carries
* the bias ladder at 1.2 V. Both are gains of one reference, the bias's nbias through a filter.
* The beta multiplier holds nbias within about 1 % of 0.787 V over the sign-off corners and from
* -40 to 125 C, so vring adds no drift of its own and vtop would hold the taps, vref and the pump
* current where the trim put them. nbias moves by 3 to 6 mV from 1.71 to 1.89 V, which sets vring's
* DC rejection. Where the resistors move against the transistors, nbias and vring move by up to
* about 8 %.
.subckt ring_reg vdd vss nbias vring vtop
xloop vdd vss nbias vring vring vtop ring_reg_loop
.ends ring_reg

* Regulator with its sense input brought out
* ring_reg ties sense to vring. The reg bench instantiates this cell alone to break the loop at
* sense, so that it measures the loop gain of the devices below as they are.
.subckt ring_reg_loop vdd vss nbias vring sense vtop

* Follower of nbias
* The filter charges from this follower, so its charging current never disturbs the bias while the
* bias starts. Its long pair and mirror keep their drain conductance, and so its offset's change
* with vdd, under 1 mV.
xab vdd vss nbias nbias rcopy rcopy ring_reg_amp tail=1 pair_l=4 load_l=4
xcb rcopy vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 0.25 pF, the follower's dominant pole ahead of its mirror's

* Reference filter
* The pole near 3 kHz removes the flicker of the bias and the follower, and the gates below draw no
* current through it. vring settles within about 400 us of the bias, inside the sequencer's 640 us
* bias wait.
xrf1 rcopy rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=310 $ about 2 MOhm, half of the filter resistance
xrf2 rf1 ref vss sky130_fd_pr__res_xhigh_po_0p35 l=310 $ second half, 4 MOhm with xrf1
xcf ref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=10 mult=10 $ 12.5 pF, pole near 3 kHz with 4 MOhm, in ten tiles

* vtop buffer for the bias ladder
xat vdd vss nbias ftop ref gtop ring_reg_amp
xpt vtop gtop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ sources the ladder's 140 uA and the tap selector's load with 0.5 V of drain headroom
xput gtop vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xpt off while the amplifier has no input, under 0.5 uA
xct gtop vtop sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 mult=2 $ 2 pF Miller capacitor, splits the gate and output poles
xcto vtop vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 mult=2 $ 2 pF, holds vtop while a tap change loads the ladder
xrt1 vtop ftop vss sky130_fd_pr__res_high_po_1p41 l=30.5 $ with xrt2, 0.655 of vtop on ftop
xrt2 ftop vss vss sky130_fd_pr__res_high_po_1p41 l=58 $ 20 kOhm in all, 60 uA, the least load that keeps the vtop loop stable without the ladder

* vring regulator
xar vdd vss nbias fb ref gate ring_reg_amp
xpass vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 mult=100 $ 1000 um of low threshold, carries the ring's largest current at 1.66 V, 50 mV below the supply's low end
xpu gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xpass off while the amplifier has no input, under 0.5 uA
xcc gate vring sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=4 mult=4 $ 4 pF Miller capacitor, crossover 2 to 7 MHz over the ring's load, far below the output pole
xco vring vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=10 mult=10 $ 10 pF, the ring's charge between the loop's corrections
xrd1 sense fb vss sky130_fd_pr__res_high_po_1p41 l=42 $ with xrd2, 0.524 of vring on fb
xrd2 fb vss vss sky130_fd_pr__res_high_po_1p41 l=46.5 $ 20 kOhm in all keeps the divider's own noise near 9 nV/rtHz at fb

* Estimated wire loads
cw_rcopy rcopy vss 3f
cw_rf1 rf1 vss 2f
cw_ref ref vss 6f
cw_ftop ftop vss 3f
cw_fb fb vss 4f
cw_gate gate vss 30f
cw_gtop gtop vss 4f
.ends ring_reg_loop

* Error amplifier
* out rises with inp. The inputs sit near 0.79 V, so the pair has a low threshold to leave its
* tail in saturation, and the pmos mirror keeps out a fixed drive below vdd, so the pass
* device's gate follows the supply.
.subckt ring_reg_amp vdd vss nbias inp inn out tail=4 pair_l=2 load_l=2
xt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={tail} mult={tail} $ units of the bias's reference device, four (40 uA) in the loops and one in the follower
xi1 mir inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l={pair_l} ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2 $ wide and long for low flicker, near weak inversion for gm
xi2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l={pair_l} ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2 $ matched to xi1
xl1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l={load_l} ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ low threshold mirror load, leaves the pair its drain headroom at 1.71 V, long for gain
xl2 out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l={load_l} ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ matched to xl1
cw_tail tail vss 3f
cw_mir mir vss 3f
cw_out out vss 3f
.ends ring_reg_amp
