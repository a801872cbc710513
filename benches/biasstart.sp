* bias start-up bench

* The run file sets vdd, stop and max_step, and one of two starts: the
* supply ramped from zero over ramp (v0=0, zero=0), or the supply held at vdd
* (v0=vdd, zero=1) with the cell held in its zero-current state by the run
* file's .ic line.

.options method=trap
.csparam zero={zero}
.csparam stop={stop}
.csparam max_step={max_step}

* bias cell on the mid tap
vddb vddb 0 pwl(0 {v0} {ramp} {vdd})
vsl sel_lo 0 0
vsh sel_hi 0 0
xbias vddb 0 sel_lo sel_hi nbias pbias vref vcal bias

* mirror loads of the bias sizes, read through zero-volt sources
vddm vddm 0 {vdd}
xln nd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmn vddm nd 0
xlp pd pbias vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmp pd 0 0

.save i(vmn) i(vmp) @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
if $&zero
  tran 1n $&stop 0 $&max_step uic
else
  tran 1n $&stop 0 $&max_step
end
wrdata start.dat i(vmn) i(vmp) @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
.endc
