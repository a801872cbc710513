* pump current bench

* The run file sets vdd and the trim bits trim0 to trim4 (0 or 1). The
* pump drives a swept source, first with only up on and then with only dn.

.option method=trap
.csparam vdd={vdd}

* supply, bias and trim code
vsup vdd 0 {vdd}
xbias vdd 0 0 0 nbias pbias vref vcal bias
vt0 t0 0 dc {trim0 * vdd}
vt1 t1 0 dc {trim1 * vdd}
vt2 t2 0 dc {trim2 * vdd}
vt3 t3 0 dc {trim3 * vdd}
vt4 t4 0 dc {trim4 * vdd}
vcal cal 0 dc 0

* switch inputs, all off
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}

* pump into the swept output
xcp vdd 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
vout vctrl 0 dc 0.85

.control
set num_threads=1

* up on
alter vup dc = $&vdd
alter vupb dc = 0
dc vout 0.5 1.2 0.05
wrdata icp_up.txt i(vout)

* dn on
alter vup dc = 0
alter vupb dc = $&vdd
alter vdn dc = $&vdd
alter vdnb dc = 0
dc vout 0.5 1.2 0.05
wrdata icp_down.txt i(vout)
quit
.endc
