* calibration tap ladder bench

* The run file sets vdd. Each selection of the taps is read unloaded and
* with 1 uA pulled from vcal, which gives the source resistance of the tap,
* its selector and the regulator's vtop buffer. The first operating point
* also gives the reference device's settled current.

.csparam vdd={vdd}

* bias cell with a test current on vcal
vddb vddb 0 {vdd}
vsl sel_lo 0 0
vsh sel_hi 0 0
itest vcal 0 0
xbias vddb 0 vtop sel_lo sel_hi nbias pbias vref vcal bias
xreg vddb 0 nbias vring vtop ring_reg $ vtop for the ladder, vring unloaded

.control
set num_threads=1

* low tap
alter vsl dc = $&vdd
alter vsh dc = 0
alter itest dc = 0
op
echo vcal_low_0 $&v(vcal)
echo vtop_low_0 $&v(vtop)
let core = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
echo bias_core $&core
alter itest dc = 1e-06
op
echo vcal_low_1 $&v(vcal)

* mid tap
alter vsl dc = 0
alter vsh dc = 0
alter itest dc = 0
op
echo vcal_mid_0 $&v(vcal)
echo vtop_mid_0 $&v(vtop)
alter itest dc = 1e-06
op
echo vcal_mid_1 $&v(vcal)

* high tap
alter vsl dc = 0
alter vsh dc = $&vdd
alter itest dc = 0
op
echo vcal_high_0 $&v(vcal)
echo vtop_high_0 $&v(vtop)
alter itest dc = 1e-06
op
echo vcal_high_1 $&v(vcal)
.endc
