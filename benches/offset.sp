wetbridge untrimmed input offset at gain 100
* ==============================================================================
* offset.sp: input offset from the output at zero input
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice

.param vd   = 0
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
xbridge exc 0 inp inn wb_bridge d={vd/1.8}

* ------------------------------------------------------------------------------
* Device, gain 100, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=1 chop={chop}
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1

* results live in the constant plot, across analyses
let outp = 0
let outn = 0
let gain = 0
let offset = vector(2)

* Both polarities run in this one run, so that they hold the same mismatch
* draw and their mean is what a host's average of two bursts keeps.
let level = 0
while level < 2
  alterparam chop = $&level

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
  let offset[level] = 1000*(v(out) - v(vcm))/gain
  let level = level + 1
end

let offset0 = offset[0]
let offset1 = offset[1]
let chopped = 1000*(offset0 + offset1)/2
echo "input_offset_mv = $&offset0"
echo "input_offset_chop1_mv = $&offset1"
echo "chopped_uv = $&chopped"
.endc
.end
