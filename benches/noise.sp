wetbridge input-referred noise at 1 kHz, gain 100
* ==============================================================================
* noise.sp: input-referred noise from .noise
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice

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
vdiff  inp bridge_p 0 ac 1

* ------------------------------------------------------------------------------
* Device, gain 100, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n wb_controls g100=1
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1

* the bridge arms are part of the input noise
noise v(out) vdiff lin 1 1k 1k
setplot noise1
let density = inoise_spectrum
if density <= 0
  echo "error: input noise at 1 kHz not measured"
  quit 1
end
let nv = density*1e9
echo "input_nv_per_rthz = $&nv"
.endc
.end
