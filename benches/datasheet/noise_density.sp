wetbridge input-referred noise density for the datasheet, gain 100
* ==============================================================================
* noise_density.sp: input-referred noise from 1 Hz to 1 MHz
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
vdiff  inp bridge_p 0 ac 1

* ------------------------------------------------------------------------------
* Device, gain 100, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=1 chop={chop}
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the bridge arms are part of the input noise
noise v(out) vdiff dec 20 1 1meg
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum

* point 60 of 20 a decade from 1 Hz is 1 kHz, the frequency of the noise row
let point = 60
if abs(frequency[point] - 1k) > 1m
  echo "error: point $&point of the noise sweep is not at 1 kHz"
  quit 1
end
let nv = inoise_spectrum[point]*1e9
echo "input_nv_per_rthz = $&nv"
.endc
.end
