wetbridge DC transfer for the datasheet, gain 10 and 100
* ==============================================================================
* transfer.sp: OUT against the differential input in both ranges
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice
.param g100 = 0
.param chop = 0

* ------------------------------------------------------------------------------
* Supplies, reference and bridge
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9
vexc   exc    0 1.8
xbridge exc 0 bridge_p inn wb_bridge d=0

* swept differential input in series with the bridge
vsweep inp bridge_p 0

* ------------------------------------------------------------------------------
* Device, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100={g100} chop={chop}
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each point costs about 0.4 s in the compatibility mode of the runs, so gain
* 10, linear over its range, takes 200 uV steps.
alterparam g100 = 0
reset
dc vsweep -8m 8m 200u
wrdata transfer_g10.txt v(out) v(vcm)
let slope = deriv(v(out))
let centre = floor(length(slope)/2)
let slope_g10 = slope[centre]
echo "slope_g10 = $&slope_g10"

* A sweep that starts at -8 mV or beyond at gain 100 needs gmin stepping at
* every later point, so each half starts from zero input.
alterparam g100 = 1
reset
dc vsweep 0 -9m -50u
wrdata transfer_g100_low.txt v(out) v(vcm)
dc vsweep 0 9m 50u
wrdata transfer_g100_high.txt v(out) v(vcm)
let slope = deriv(v(out))
let slope_g100 = slope[0]
echo "slope_g100 = $&slope_g100"
.endc
.end
