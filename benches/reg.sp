* reg bench

* The run file sets the supply's waveform (vstart held until tflat, then a
* ramp to vend that ends at tramp), the band bits bit0 to bit2, vctrl, and
* the injected tones' amplitude tone and frequencies f1 to f5 (tone=0 for
* every run but the loop gain's). Its .control block holds the analyses,
* for example "tran 20p 464n 0 20p" and "wrdata reg.txt v(p0) v(vring)" for
* one settled point. The start-up run, with a resistor in place of the ring,
* is reg_start.sp.

.option method=trap

* supply, one source for the regulator and the bias cell
vsup vdd 0 pwl(0 {vstart} {tflat} {vstart} {tramp} {vend})
vmreg vdd vddreg 0

* bias cell on vdd, its ladder on vdd; vtop carries no load but its probe
xbias vdd 0 0 0 nbias pbias vref vcal bias
vmtop vtop biastop 0

* regulator with its loop opened at sense for voltage injection
* With tone=0 the five sources are shorts and the block is ring_reg itself.
* The divider's input at sense is 20 kOhm, far above vring's output impedance,
* so -v(vring)/v(sense) at each tone is the loop gain (Middlebrook's voltage
* injection). reg.py reads each tone by a DFT over whole periods of them all.
xreg vddreg 0 nbias vring sense vtop ring_reg_loop
vinj1 sense s1 dc 0 sin(0 {tone} {f1})
vinj2 s1 s2 dc 0 sin(0 {tone} {f2})
vinj3 s2 s3 dc 0 sin(0 {tone} {f3})
vinj4 s3 s4 dc 0 sin(0 {tone} {f4})
vinj5 s4 vring dc 0 sin(0 {tone} {f5})
vmring vring ringsup 0

* control voltage through 100 ohm
vvc vcs 0 dc {vctrl}
rvc vcs vctrl 100

* band bits from the logic, high at its supply, through 1 kohm
vsel0 sel0 0 dc {bit0}
bb0 bs0 0 v=v(sel0) * v(vdd)
rb0 bs0 b0 1k
vsel1 sel1 0 dc {bit1}
bb1 bs1 0 v=v(sel1) * v(vdd)
rb1 bs1 b1 1k
vsel2 sel2 0 dc {bit2}
bb2 bs2 0 v=v(sel2) * v(vdd)
rb2 bs2 b2 1k

* ring on vring with 30 fF on each phase
xring ringsup 0 nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 ring
clp0 p0 0 30f
clp1 p1 0 30f
clp2 p2 0 30f
clp3 p3 0 30f
clp4 p4 0 30f
clp5 p5 0 30f
clp6 p6 0 30f
clp7 p7 0 30f
clp8 p8 0 30f
clp9 p9 0 30f

* Seed a travelling edge on the ring nodes at vring's level, since the
* noiseless transient would otherwise sit at the metastable point.
.ic v(xring.t0)=1.5 v(xring.c1)=1.5 v(xring.t2)=1.5 v(xring.c3)=1.5 v(xring.t4)=0
+ v(xring.c0)=0 v(xring.t1)=0 v(xring.c2)=0 v(xring.t3)=0 v(xring.c4)=1.5

