* ring oscillator
.subckt ring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9

* bias filter
* The offsets follow nbias, so the flicker noise of the bias cell is filtered here, near 2 kHz.
* The sequencer waits 640 us after the bias starts before it counts the ring.
xrf1 nbias nbf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=310 $ about 2 MOhm, half of the filter resistance
xrf2 nbf1 nbf vss sky130_fd_pr__res_xhigh_po_0p35 l=310 $ second half, 4 MOhm with xrf1
xcf nbf vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16 $ 20 pF, pole near 2 kHz with 4 MOhm, in 16 tiles since the kit draws a MIM at most 30 um a side

* control voltage to current
* The V-to-I runs at eight times the current of one unit, and the references at 24 and 12 units,
* because the references' flicker reaches every stage at once and falls with their gate area.
* Every array gives mult equal to m, so the kit draws its mismatch as for that many units.
xmvi sum vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=8 mult=8 $ wide and low threshold, so it still conducts at 0.5 V, eight units
xrdeg1 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4 $ eight of about 32 kOhm in parallel, one for each xmvi unit, set the gain, shortened from 43 so that each band spans the window's cover at ss on the drawn ring
xrdeg2 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4
xrdeg3 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4
xrdeg4 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4
xrdeg5 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4
xrdeg6 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4
xrdeg7 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4
xrdeg8 src vss vss sky130_fd_pr__res_high_po_0p35 l=34.4

* offset and supply currents, from the filtered bias
xmoff sum nbf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.47 l=4 ad=1.296 as=1.296 pd=9.52 ps=9.52 m=8 mult=8 $ offset from nbias, the long low-threshold device falls slightly with temperature, narrowed to 0.93 since the long mirror carries a larger share, and 3.5 % narrower with xmmir to bring band 7 under 720 MHz at 0.5 V at ff on the drawn ring
xmmir sum nbf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60 $ plain mirror of nbias, rises with temperature, its share splits the drift between tt and ss (falling) and ff (rising), narrow long units for the corner spread of an L = 1 mirror with far less flicker
xminj sum nbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.955 l=1 ad=0.277 as=0.277 pd=2.49 ps=2.49 m=6 mult=6 $ takes current out of the sum as vdd rises, six units, since eight overcorrected the pushing at tt and ff, slightly narrow for the long mirror's lower drain conductance

* summing diode and mirrors
xmps sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=8 mult=8 $ low threshold leaves the V-to-I drain headroom at 1.71 V
xmpn ng sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=134 l=1 ad=38.86 as=38.86 pd=268.6 ps=268.6 m=24 mult=24 $ 10:1 into the nmos reference, 24 units since the reference current is most of the ring's power
xmnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.5 ad=0.4814 as=0.4814 pd=3.9 ps=3.9 m=24 mult=24 $ 24 units, each a fifteenth of a sink, so it carries about 1.6 times each sink's current
xmnp pg ng vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.5 ad=0.4814 as=0.4814 pd=3.9 ps=3.9 m=12 mult=12 $ half of xmnd into the pmos diode
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.33 l=0.5 ad=2.416 as=2.416 pd=17.24 ps=17.24 m=12 mult=12 $ twelve units, each a fifteenth of a source

* five stages
xs0 vdd vss pg ng t4 c4 t0 c0 ring_stage
xs1 vdd vss pg ng t0 c0 t1 c1 ring_stage
xs2 vdd vss pg ng t1 c1 t2 c2 ring_stage
xs3 vdd vss pg ng t2 c2 t3 c3 ring_stage
xs4 vdd vss pg ng t3 c3 t4 c4 ring_stage

* supply decoupling over and beside the stage row
* The first terminal is the top plate (metal 4), so the bottom plate's metal 3 is held at vss.
xcd vdd vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=4.5 m=10 mult=10 $ one plate over each half stage's starving source, kept 1.5 um clear of the node trunks so that no node gains more than 0.3 fF, 0.25 pF in all
xcr vdd vss sky130_fd_pr__cap_mim_m3_1 w=20.34 l=16.63 m=2 mult=2 $ two plates stacked in the space right of the stage row between its rails, since the kit draws a plate at most 30 um a side, kept 2.7 um from the last stage's inb trunk, 1.38 pF

* band bank on every node
xkt0 t0 vss b0 b1 b2 ring_bank
xkc0 c0 vss b0 b1 b2 ring_bank
xkt1 t1 vss b0 b1 b2 ring_bank
xkc1 c1 vss b0 b1 b2 ring_bank
xkt2 t2 vss b0 b1 b2 ring_bank
xkc2 c2 vss b0 b1 b2 ring_bank
xkt3 t3 vss b0 b1 b2 ring_bank
xkc3 c3 vss b0 b1 b2 ring_bank
xkt4 t4 vss b0 b1 b2 ring_bank
xkc4 c4 vss b0 b1 b2 ring_bank

* phase buffers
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
