wetbridge offset drift from -20 to 85 C
* ==============================================================================
* drift.sp: input offset at both ends of the temperature range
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
let cold = 0
let hot = 0

* offset at each temperature, with the gain of that temperature; reset
* restores the corner temperature, so it is set again after each one
foreach celsius -20 85
  alterparam vd = 5m
  reset
  option temp = $celsius
  op
  let outp = v(out)
  alterparam vd = -5m
  reset
  option temp = $celsius
  op
  let outn = v(out)
  alterparam vd = 0
  reset
  option temp = $celsius
  op
  let gain = (outp - outn)/10m
  if $celsius < 0
    let cold = (v(out) - v(vcm))/gain
  else
    let hot = (v(out) - v(vcm))/gain
  end
end

let drift = 1e6*(hot - cold)/105
echo "offset_drift_uv_per_c = $&drift"
.endc
.end
