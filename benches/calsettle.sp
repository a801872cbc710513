* calibration settling bench

* The run file sets vdd, hold, ramp, edge, step, stop and the trim bits
* trim0 to trim4 (0 or 1). Calibration holds vctrl on the mid tap, then on
* sel_lo's tap from hold to 2 hold, then on sel_hi's tap from 2 hold.

.options reltol=1e-5 method=trap

* supplies, ramped from zero so vctrl starts discharged
vddb vddb 0 pwl(0 0 {ramp} {vdd})
vddp vddp 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 0 {ramp} {vdd})

* tap selects through kit inverters
vnsl nsl 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} 0 {2 * hold} 0 {2 * hold + edge} {vdd})
vnsh nsh 0 pwl(0 {vdd} {2 * hold} {vdd} {2 * hold + edge} 0 {4 * hold} 0 {4 * hold + edge} {vdd})
xisl nsl 0 0 vddl vddl sel_lo sky130_fd_sc_hd__inv_1
xish nsh 0 0 vddl vddl sel_hi sky130_fd_sc_hd__inv_1

* cal on, up and dn off, trim code, all through kit inverters
vhigh high 0 {vdd}
xical 0 0 0 vddl vddl cal sky130_fd_sc_hd__inv_1
xiup high 0 0 vddl vddl up sky130_fd_sc_hd__inv_1
xiupb 0 0 0 vddl vddl upb sky130_fd_sc_hd__inv_1
xidn high 0 0 vddl vddl dn sky130_fd_sc_hd__inv_1
xidnb 0 0 0 vddl vddl dnb sky130_fd_sc_hd__inv_1
vit0 it0 0 {(1 - trim0) * vdd}
vit1 it1 0 {(1 - trim1) * vdd}
vit2 it2 0 {(1 - trim2) * vdd}
vit3 it3 0 {(1 - trim3) * vdd}
vit4 it4 0 {(1 - trim4) * vdd}
xit0 it0 0 0 vddl vddl t0 sky130_fd_sc_hd__inv_1
xit1 it1 0 0 vddl vddl t1 sky130_fd_sc_hd__inv_1
xit2 it2 0 0 vddl vddl t2 sky130_fd_sc_hd__inv_1
xit3 it3 0 0 vddl vddl t3 sky130_fd_sc_hd__inv_1
xit4 it4 0 0 vddl vddl t4 sky130_fd_sc_hd__inv_1

* bias, pump and filter, each on its own supply
xbias vddb 0 sel_lo sel_hi nbias pbias vref vcal bias
xcp vddp 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
xlpf vctrl 0 lpf

* bias loads, one nfet and one pfet mirror fed from the logic supply
xln vddl nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp 0 pbias vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran {step} {stop} 0 {max_step}
.control
set num_threads=1
run
let pbias_w = -i(vddb) * v(vddb)
let pcp_w = -i(vddp) * v(vddp)
wrdata calsettle.dat v(vctrl) v(vcal) pbias_w pcp_w
.endc
