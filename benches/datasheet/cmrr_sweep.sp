wetbridge common-mode rejection against frequency for the datasheet, gain 10
* ==============================================================================
* cmrr_sweep.sp: differential and common-mode gain from 10 Hz to 1 MHz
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
set wr_singlescale
set wr_vecnames

* results live in the constant plot, across analyses
let differential_1k = 0
let common_1k = 0

ac dec 10 10 1meg
let differential = mag(v(out))
wrdata cmrr_differential.txt differential
meas ac at_1k find vm(out) at=1k
let differential_1k = at_1k

alter @vdiff[acmag] = 0
alter @vexc[acmag] = 1
alter @vbot[acmag] = 1
ac dec 10 10 1meg
let common = mag(v(out))
wrdata cmrr_common.txt common
meas ac at_1k find vm(out) at=1k
let common_1k = at_1k

let cmrr_1k = 20*log10(differential_1k/common_1k)
echo "cmrr_1k_db = $&cmrr_1k"
.endc
.end
