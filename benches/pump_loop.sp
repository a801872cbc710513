* pump loop bench

* The run file sets vdd, the trim bits trim0 to trim4 (0 or 1), kvco in
* Hz/V, vlock, offset, start, release, stop and max_step. PFD, pump and
* filter close a loop through a phase integrator that stands for the
* oscillator and the divide-by-30.

* Tighten the tolerances, since the ripple sought is microvolts on 0.8 V
.option method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13
.csparam stop={stop}
.csparam max_step={max_step}
.param fref=25e6 divide=30 hold_gain=1.5 hold_siemens=0.1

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

* 25 MHz reference through a kit buffer
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 19.9n 40n)
xrefbuf clk 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* Only the D pins of the lock detector's samplers load the PFD. Their clock
* is held low, which halves the run time against a clock through the
* four-gate delay.
xlockup 0 up 0 0 vdd vdd lockup sky130_fd_sc_hd__dfxtp_1
xlockdn 0 dn 0 0 vdd vdd lockdn sky130_fd_sc_hd__dfxtp_1

* Oscillator and divider as a phase integrator in reference cycles, counted
* against an ideal 25 MHz so that the node stays small and keeps its
* precision. Before start the phase is held, and until release the gain is
* hold_gain times kvco; start and release at 0 leave a plain loop.
bphase 0 theta i = kvco * (time < start ? 0 : (time < release ? hold_gain : 1)) * (v(vctrl) - vlock) / divide
cphase theta 0 1
rphase theta 0 1e12
bsquare fbs 0 v = 0.5 * vdd * (1 + tanh(175 * sin(2 * pi * (fref * time + v(theta) - offset))))
xfbbuf fbs 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* Start the filter at the lock point and the phase at zero. Start the dummy
* at vctrl too: the PFD's operating point has dn high, which steers the up
* source into the dummy and pulls it to vdd, and its recovery disturbs the
* pump's bias for several periods.
.ic v(vctrl)={vlock} v(xlpf.top)={vlock} v(theta)=0 v(xcp.dummy)={vlock}

* Hold vctrl until start, since the dn pulse left by the operating point
* would kick the phase by hundreds of ps.
bstart vctrl 0 i = time < start ? hold_siemens * (v(vctrl) - vlock) : 0

* Hold C1 at the lock voltage until release. With C1 held the loop is type 1,
* so it reaches the balance phase of the pump within the hold, and the
* filter zero's tail of microseconds never starts. The gain of hold_gain
* times the oscillator's still leaves the type 1 loop well damped.
bhold xlpf.top 0 i = time < release ? hold_siemens * (v(xlpf.top) - vlock) : 0

.control
set num_threads=1
tran 10p $&stop 0 $&max_step
wrdata loop.txt v(vctrl) v(ref) v(fb)
quit
.endc
