* regulator output noise bench

* The run file sets vdd and rring, defines the cell ring_supply_decoupling
* (the ring's capacitors from its supply port to ground), and holds the
* analysis in its .control block.

.option method=trap reltol=1e-4 vntol=1e-8 abstol=1e-14

* bias cell and regulator on one supply
* vtop carries no load until the bias ladder hangs from it.
vsbias vddb 0 {vdd}
xbias vddb 0 0 0 nbias pbias vref vcal bias
xreg vddb 0 nbias vring vtop ring_reg

* Stand in for the ring with a resistor that carries its average supply
* current at the operating point, since an oscillating ring has no .noise
* point. The resistor is noiseless, because the ring's own current noise
* belongs to the stages.
rring vring 0 {rring} noisy=0
xdecoupling vring 0 ring_supply_decoupling

* noise input reference, outside the circuit
vnin nin 0 dc 0 ac 1
rnin nin 0 1meg noisy=0
