* calibration settling bench

* The run file sets vdd, wait, hold, ramp, edge, step, max_step, stop and
* the trim bits trim0 to trim4 (0 or 1). Calibration holds vctrl on
* the mid tap through the sequencer's bias wait and one hold, then on sel_lo's
* tap for one hold, then on sel_hi's tap for one hold. The count at the end
* of each hold reads vctrl against its tap.

.options reltol=1e-5 method=trap

* supplies, ramped from zero so vctrl starts discharged
vddb vddb 0 pwl(0 0 {ramp} {vdd})
vddr vddr 0 pwl(0 0 {ramp} {vdd})
vddp vddp 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 0 {ramp} {vdd})

* tap selects through kit inverters
vnsl nsl 0 pwl(0 {vdd} {wait + hold} {vdd} {wait + hold + edge} 0 {wait + 2 * hold} 0 {wait + 2 * hold + edge} {vdd})
vnsh nsh 0 pwl(0 {vdd} {wait + 2 * hold} {vdd} {wait + 2 * hold + edge} 0)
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

* bias, regulator, pump and filter, each on its own supply
* The ladder's current reaches the bias cell through vtopm, so that the bias
* power counts it as drawn from vdd through the regulator's pass device.
xbias vddb 0 vtopb sel_lo sel_hi nbias pbias vref vcal bias
vtopm vtop vtopb 0
xreg vddr 0 nbias vring vtop ring_reg $ vtop for the ladder, vring unloaded
xcp vddp 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
xlpf vctrl 0 lpf

* bias loads, one nfet and one pfet mirror fed from the logic supply
xln vddl nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp 0 pbias vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam step={step}
.csparam stop={stop}
.csparam max_step={max_step}

.control
set num_threads=1
tran $&step $&stop 0 $&max_step
let pbias_w = -i(vddb) * v(vddb)
let pladder_w = i(vtopm) * v(vddr)
let pcp_w = -i(vddp) * v(vddp)

* Write twelve digits, since nine cannot tell apart the steps at a select edge near 700 us.
set numdgt=12
wrdata calsettle.dat v(vctrl) v(vcal) v(vtop) pbias_w pladder_w pcp_w
.endc
