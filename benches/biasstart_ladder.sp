* calibration tap ladder bench

* The run file sets vdd. Each selection of the taps is read unloaded and
* with 1 uA pulled from vcal, which gives the source resistance of the tap
* and its selector.

.csparam vdd={vdd}

* bias cell with a test current on vcal
vddb vddb 0 {vdd}
vsl sel_lo 0 0
vsh sel_hi 0 0
itest vcal 0 0
xbias vddb 0 sel_lo sel_hi nbias pbias vref vcal bias

.control
set num_threads=1

* low tap
alter vsl dc = $&vdd
alter vsh dc = 0
alter itest dc = 0
op
echo vcal_low_0 $&v(vcal)
alter itest dc = 1e-06
op
echo vcal_low_1 $&v(vcal)

* mid tap
alter vsl dc = 0
alter vsh dc = 0
alter itest dc = 0
op
echo vcal_mid_0 $&v(vcal)
alter itest dc = 1e-06
op
echo vcal_mid_1 $&v(vcal)

* high tap
alter vsl dc = 0
alter vsh dc = $&vdd
alter itest dc = 0
op
echo vcal_high_0 $&v(vcal)
alter itest dc = 1e-06
op
echo vcal_high_1 $&v(vcal)
.endc
