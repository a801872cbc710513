* model bench: PFD reset with aligned edges

* The run file sets vdd, the trim bits t0 to t4 (0 or 1) and the lock voltage
* vlock, and includes the kit's standard cells. The deck writes up, upb, dn
* and dnb over four reference cycles (pump_reset), of which the last two are
* read, since the PFD may leave its operating point with up or dn high and
* take two cycles to clear it.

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

* Reference through a kit buffer, and fb from the same clock through its own
* buffer, so that the edges are aligned
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 19.9n 40n)
xrefbuf clk 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfbbuf clk 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* PFD, pump and filter
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
xlpf vctrl 0 lpf

* Lock detector samplers on up and dn
* Only their D pins load the PFD, so their clock is held low.
xlockup 0 up 0 0 vdd vdd lockup sky130_fd_sc_hd__dfxtp_1
xlockdn 0 dn 0 0 vdd vdd lockdn sky130_fd_sc_hd__dfxtp_1

* Start the filter at the lock voltage, where the loop holds it
.ic v(vctrl)={vlock} v(xlpf.top)={vlock}

.control
set num_threads=1
set wr_singlescale
tran 5p 125n 0 50p
wrdata pump_reset v(up) v(upb) v(dn) v(dnb)
quit
.endc
