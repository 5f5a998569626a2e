wetbridge output swing at gain 100
* ==============================================================================
* swing.sp: output range where the incremental gain holds
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice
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
* Device, gain 100, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=1 chop={chop}
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1

* A sweep that starts at -8 mV or beyond finds an operating point from which
* every later point needs gmin stepping (about 1.5 s a point), so it starts
* at -7.8 mV, beyond both edges at every corner run so far.
dc vsweep -7.8m 7.8m 50u
let out = v(out)
let slope = deriv(out)
let points = length(slope)

* walk out from the centre while the incremental gain holds
let centre = floor(points/2)
if slope[centre] < 98
  echo "error: incremental gain below 98 at zero input"
  quit 1
end
let index = centre
while index < points - 1
  if slope[index + 1] < 98
    break
  end
  let index = index + 1
end
let edge_a = out[index]
if index = points - 1
  echo "error: incremental gain still at least 98 at the high end of the sweep"
  quit 1
end
let index = centre
while index > 0
  if slope[index - 1] < 98
    break
  end
  let index = index - 1
end
let edge_b = out[index]
if index = 0
  echo "error: incremental gain still at least 98 at the low end of the sweep"
  quit 1
end

let high = edge_a
let low = edge_b
if edge_b > edge_a
  let high = edge_b
  let low = edge_a
end
echo "out_high_v = $&high"
echo "out_low_v = $&low"
.endc
.end
