* pump current and match bench

* The run file sets vdd. The pump drives a swept source at trim codes 0, 12
* and 31, with only up on, with only dn on, and idle, where the dummy should
* follow vctrl.

.csparam vdd={vdd}

* supply and bias on the mid tap
vdd vdd 0 {vdd}
vsl sel_lo 0 0
vsh sel_hi 0 0
xbias vdd 0 sel_lo sel_hi nbias pbias vref vcal bias

* pump into the swept output
xcp vdd 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
vc vctrl 0 0.85

* logic inputs through kit inverters, cal off
vical ical 0 {vdd}
xical ical 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1
viup iup 0 0
xiup iup 0 0 vdd vdd up sky130_fd_sc_hd__inv_1
viupb iupb 0 0
xiupb iupb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
vidn idn 0 0
xidn idn 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1
vidnb idnb 0 0
xidnb idnb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
vit0 it0 0 0
xit0 it0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
vit1 it1 0 0
xit1 it1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
vit2 it2 0 0
xit2 it2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
vit3 it3 0 0
xit3 it3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
vit4 it4 0 0
xit4 it4 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* code 0
alter vit0 dc = $&vdd
alter vit1 dc = $&vdd
alter vit2 dc = $&vdd
alter vit3 dc = $&vdd
alter vit4 dc = $&vdd
alter viup dc = 0
alter viupb dc = $&vdd
alter vidn dc = $&vdd
alter vidnb dc = 0
dc vc 0.5 1.200001 0.05
wrdata up_0.dat i(vc) v(xcp.dummy)
alter viup dc = $&vdd
alter viupb dc = 0
alter vidn dc = 0
alter vidnb dc = $&vdd
dc vc 0.5 1.200001 0.05
wrdata dn_0.dat i(vc) v(xcp.dummy)
alter viup dc = $&vdd
alter viupb dc = 0
alter vidn dc = $&vdd
alter vidnb dc = 0
dc vc 0.5 1.200001 0.05
wrdata idle_0.dat i(vc) v(xcp.dummy)

* code 12
alter vit0 dc = $&vdd
alter vit1 dc = $&vdd
alter vit2 dc = 0
alter vit3 dc = 0
alter vit4 dc = $&vdd
alter viup dc = 0
alter viupb dc = $&vdd
alter vidn dc = $&vdd
alter vidnb dc = 0
dc vc 0.5 1.200001 0.05
wrdata up_12.dat i(vc) v(xcp.dummy)
alter viup dc = $&vdd
alter viupb dc = 0
alter vidn dc = 0
alter vidnb dc = $&vdd
dc vc 0.5 1.200001 0.05
wrdata dn_12.dat i(vc) v(xcp.dummy)
alter viup dc = $&vdd
alter viupb dc = 0
alter vidn dc = $&vdd
alter vidnb dc = 0
dc vc 0.5 1.200001 0.05
wrdata idle_12.dat i(vc) v(xcp.dummy)

* code 31
alter vit0 dc = 0
alter vit1 dc = 0
alter vit2 dc = 0
alter vit3 dc = 0
alter vit4 dc = 0
alter viup dc = 0
alter viupb dc = $&vdd
alter vidn dc = $&vdd
alter vidnb dc = 0
dc vc 0.5 1.200001 0.05
wrdata up_31.dat i(vc) v(xcp.dummy)
alter viup dc = $&vdd
alter viupb dc = 0
alter vidn dc = 0
alter vidnb dc = $&vdd
dc vc 0.5 1.200001 0.05
wrdata dn_31.dat i(vc) v(xcp.dummy)
alter viup dc = $&vdd
alter viupb dc = 0
alter vidn dc = $&vdd
alter vidnb dc = 0
dc vc 0.5 1.200001 0.05
wrdata idle_31.dat i(vc) v(xcp.dummy)
quit
.endc
