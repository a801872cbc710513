* reg bench, start-up

* The run file sets the supply's final value vdd, its ramp time tramp and
* the resistor rload. The start-up run lasts several hundred microseconds,
* which the oscillating ring can't be simulated for, so rload draws the
* ring's mean current at its operating point from vring, a stand-in for the
* ring's current only. Its .control block holds the analysis.

.option method=trap

* supply ramp from zero, one source for the regulator and the bias cell
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vmreg vdd vddreg 0

* bias cell on vdd, its ladder on vdd; vtop carries no load but its probe
xbias vdd 0 0 0 nbias pbias vref vcal bias
vmtop vtop biastop 0

* regulator
xreg vddreg 0 nbias vring vtop ring_reg

* resistor in place of the ring
vmring vring ringsup 0
rload ringsup 0 {rload}
