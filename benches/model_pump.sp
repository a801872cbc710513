* model bench: pump currents at a trim code

* The run file sets vdd, the trim bits t0 to t4 (0 or 1) and the lock voltage
* vlock. The deck writes the current into vctrl at vlock and 50 mV either side
* with only up on (pump_up), then with only dn on (pump_down), the pump's
* switches held by sources.

.option method=trap

* Supply, bias and trim code
vsup vdd 0 {vdd}
xbias vdd 0 0 0 nbias pbias vref vcal bias
vt0 t0 0 dc {t0 * vdd}
vt1 t1 0 dc {t1 * vdd}
vt2 t2 0 dc {t2 * vdd}
vt3 t3 0 dc {t3 * vdd}
vt4 t4 0 dc {t4 * vdd}
vcal cal 0 dc 0

* Pump switches, both off
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}

* Pump with its output held by the sweep
xcp vdd 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
vout vctrl 0 dc 0.85

.csparam supply={vdd}
.csparam low={vlock - 0.05}
.csparam high={vlock + 0.05}

.control
set num_threads=1
set wr_singlescale

* Up current, then down current, around the lock voltage
alter vup dc = $&supply
alter vupb dc = 0
dc vout $&low $&high 0.05
wrdata pump_up i(vout)
destroy all
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vout $&low $&high 0.05
wrdata pump_down i(vout)
quit
.endc
