wetbridge common-mode rejection at 1 kHz, gain 10
* ==============================================================================
* cmrr.sp: differential over common-mode gain through the bridge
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

* both bridge ends carry the common-mode signal
vexc   exc    0 1.8 ac 0
vbot   bot    0 0   ac 0
xbridge exc bot bridge_p inn wb_bridge d=0
vdiff  inp bridge_p 0 ac 1

* ------------------------------------------------------------------------------
* Device, gain 10, pin released
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=0 chop={chop}
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

.control
set num_threads=1

* results live in the constant plot, across analyses
let differential = 0
let common = 0

ac lin 1 1k 1k
let differential = mag(v(out))

alter @vdiff[acmag] = 0
alter @vexc[acmag] = 1
alter @vbot[acmag] = 1
ac lin 1 1k 1k
let common = mag(v(out))

let cmrr = 20*log10(differential/common)
echo "differential gain at 1 kHz: $&differential"
echo "cmrr_db = $&cmrr"
.endc
.end
