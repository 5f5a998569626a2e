wetbridge input-referred noise from 0.1 Hz to 100 MHz, gain 100
* ==============================================================================
* noise.sp: input-referred and sampled noise from .noise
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

* The bridge arms are part of the input noise. One sweep over the whole band
* serves the spot row and the sampled figures of scripts/noise_bands.py.
* A summary at every point keeps each device's output noise in noise1.
noise v(out) vdiff dec 20 0.1 100meg 1
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* Extraction renames the op-amps' devices, so no vector can be named here. The
* whole plot goes to one binary file (about 5 MB), and the script finds the
* first stages through the netlist.
set filetype=binary
write noise_devices.raw

* point 80 of 20 a decade from 0.1 Hz is 1 kHz, the frequency of the noise row
let point = 80
if abs(frequency[point] - 1k) > 1m
  echo "error: point $&point of the noise sweep is not at 1 kHz"
  quit 1
end
let density = inoise_spectrum[point]
if density <= 0
  echo "error: input noise at 1 kHz not measured"
  quit 1
end
let nv = density*1e9
echo "input_nv_per_rthz = $&nv"
.endc
.end
