* pfd reset pulse bench

* The run file sets vdd, the trim bits trim0 to trim4 (0 or 1), vlock and
* stop. Reference and feedback come from one clock through two kit buffers,
* so their edges are aligned, and the pump and filter load the PFD.

.option method=trap
.csparam stop={stop}

* supply, bias and trim code
vsup vdd 0 {vdd}
xbias vdd 0 0 0 nbias pbias vref vcal bias
vt0 t0 0 dc {trim0 * vdd}
vt1 t1 0 dc {trim1 * vdd}
vt2 t2 0 dc {trim2 * vdd}
vt3 t3 0 dc {trim3 * vdd}
vt4 t4 0 dc {trim4 * vdd}
vcal cal 0 dc 0

* PFD, pump and filter
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
xlpf vctrl 0 lpf

* 25 MHz clock through a kit buffer to ref and through another to fb
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 19.9n 40n)
xrefbuf clk 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfbbuf clk 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* Only the D pins of the lock detector's samplers load the PFD. Their clock
* is held low, which halves the run time against a clock through the
* four-gate delay.
xlockup 0 up 0 0 vdd vdd lockup sky130_fd_sc_hd__dfxtp_1
xlockdn 0 dn 0 0 vdd vdd lockdn sky130_fd_sc_hd__dfxtp_1

* Start the filter at the lock point, as a locked loop would hold it
.ic v(vctrl)={vlock} v(xlpf.top)={vlock}

.control
set num_threads=1
tran 5p $&stop 0 50p
wrdata reset.txt v(up) v(upb) v(dn) v(dnb)
quit
.endc
