* ring bench

* The run file sets vdd, vctrl and the band bits bit0 to bit2 (0 or 1), and
* holds the analysis in its .control block.

.option method=trap reltol=3e-3

* ring supply and the bias cell on its own supply
vsup vdd 0 {vdd}
vsbias vddb 0 {vdd}
xbias vddb 0 0 0 nbias pbias vref vcal bias

* control voltage through 100 ohm
vvc vcs 0 dc {vctrl}
rvc vcs vctrl 100

* band bits through 1 kohm
vb0 bs0 0 dc {bit0 * vdd}
rb0 bs0 b0 1k
vb1 bs1 0 dc {bit1 * vdd}
rb1 bs1 b1 1k
vb2 bs2 0 dc {bit2 * vdd}
rb2 bs2 b2 1k

* ring with 30 fF on each phase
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

* Seed a travelling edge on the ring nodes, since the noiseless transient
* would otherwise sit at the metastable point.
.ic v(xring.t0)={vdd} v(xring.c1)={vdd} v(xring.t2)={vdd} v(xring.c3)={vdd} v(xring.t4)=0
+ v(xring.c0)=0 v(xring.t1)=0 v(xring.c2)=0 v(xring.t3)=0 v(xring.c4)={vdd}
