* model bench: ring at a list of bands and control voltages

* The run file sets vdd and the temperature, and before this deck a .control
* block with the number of points (count), their band bits and control
* voltages (vectors bit0, bit1, bit2 and volts), the step and stop time
* (tstep, tstop) and the waves to write (waves). Point n is written to
* point_n. ngspice can't index a vector of one value, so the vectors hold one
* unused value after the points.

.option method=trap reltol=3e-3

* Supplies, bias on its own source
vsup vdd 0 {vdd}
vsbias vddb 0 {vdd}
xbias vddb 0 0 0 nbias pbias vref vcal bias

* Control voltage through the pump's output resistance
vvc vcs 0 dc 0.85
rvc vcs vctrl 100

* Band bits from the logic's drive strength
vb0 bs0 0 dc 0
rb0 bs0 b0 1k
vb1 bs1 0 dc 0
rb1 bs1 b1 1k
vb2 bs2 0 dc 0
rb2 bs2 b2 1k

* Ring, each phase loaded by its buffer and wire
xring vdd 0 nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 ring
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

* Start the ring from a travelling edge, so that the noiseless transient leaves
* the metastable point at once; the ring bench's start-up runs cover the rest
.ic v(xring.t0)={vdd} v(xring.c1)={vdd} v(xring.t2)={vdd} v(xring.c3)={vdd} v(xring.t4)=0
+ v(xring.c0)=0 v(xring.t1)=0 v(xring.c2)=0 v(xring.t3)=0 v(xring.c4)={vdd}

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
let n = 0
while n < count
  let level0 = bit0[n] * supply
  let level1 = bit1[n] * supply
  let level2 = bit2[n] * supply
  let control = volts[n]
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vvc dc = $&control
  tran $tstep $tstop 0 $tstep
  wrdata point_$&n $waves
  destroy all
  let n = n + 1
end
quit
.endc
