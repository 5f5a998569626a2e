wetbridge untrimmed input offset at gain 100
* ==============================================================================
* offset.sp: input offset from the output at zero input
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice

.param vd = 0

* ------------------------------------------------------------------------------
* Supplies, reference and bridge
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9
vexc   exc    0 1.8
xbridge exc 0 inp inn wb_bridge d={vd/1.8}

* ------------------------------------------------------------------------------
* Device, gain 100, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n wb_controls g100=1
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1

* results live in the constant plot, across analyses
let outp = 0
let outn = 0
let gain = 0

* gain of this sample from +-5 mV
alterparam vd = 5m
reset
op
let outp = v(out)
alterparam vd = -5m
reset
op
let outn = v(out)
let gain = (outp - outn)/10m

* output at zero input against the VCM pin
alterparam vd = 0
reset
op
let offset = 1000*(v(out) - v(vcm))/gain
echo "input_offset_mv = $&offset"
.endc
.end
