wetbridge supply currents, active and powered down
* ==============================================================================
* supply.sp: AVDD, DVDD and VCM currents from a transient
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/spice/wetbridge.spice
.include $ROOT/build/sequencer/wb_sequencer.spice
.include $ROOT/benches/wb_fixture.spice
.param chop = 0

* KLU, the sparse solver, cut a whole-IP transient by 18 % with the same
* figures (wakeup at tt: 221 s against 270 s of CPU); .noise must not use it
.options klu

.param vd    = 5m
.param ten   = 2u
.param toff  = 40u
.param tstop = 64u
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

* ------------------------------------------------------------------------------
* Bridge, excited while EN is high
* ------------------------------------------------------------------------------

vexc exc 0 pwl(0 0 {ten} 0 {ten+5n} 1.8 {toff} 1.8 {toff+5n} 0)
xbridge exc 0 inp inn wb_bridge d={vd/1.8}

* ------------------------------------------------------------------------------
* Logic inputs; the clock stops 53 cycles in
* ------------------------------------------------------------------------------

ven   enx   0 pwl(0 0 {ten} 0 {ten+5n} {dvdd} {toff} {dvdd} {toff+5n} 0)
ren   enx   en 1k
vgain gainx 0 {dvdd}
rgain gainx gain 1k
vchop chopx 0 {chop*dvdd}
rchop chopx chop 1k
vclk  clkx  0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u 53)
rclk  clkx  clk 100

* ------------------------------------------------------------------------------
* Device, pin load and host input on READY
* ------------------------------------------------------------------------------

xdut avdd dvdd 0 inp inn vcm out en gain chop clk ready wetbridge
xload out mid wb_load
xhost ready dvdd 0 wb_host_input

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vref)
tran 10n $&tstop 0 20n

* averages over quiet windows: active, off with clock, off without clock
let active = 1
let off = 1
let vcm_active = 1
let vcm_off = 1
let dvdd_clock = 1
let dvdd_still = 1
meas tran active     avg i(vavdd) from=32u to=40u
meas tran vcm_active avg i(vref)  from=32u to=40u
meas tran dvdd_clock avg i(vdvdd) from=45u to=53u
meas tran off        avg i(vavdd) from=56u to=64u
meas tran vcm_off    avg i(vref)  from=56u to=64u
meas tran dvdd_still avg i(vdvdd) from=56u to=64u
if active > 0 | off > 0 | dvdd_clock > 0 | dvdd_still > 0
  echo "error: a supply current was not measured"
  quit 1
end

let active_ua = -active*1e6
let off_na = -off*1e9
let leak_na = -dvdd_still*1e9
let clock_na = -dvdd_clock*1e9
let vcm_active_ua = vcm_active*1e6
let vcm_off_na = vcm_off*1e9
echo "active_ua = $&active_ua"
echo "off_na = $&off_na"
echo "sequencer_leak_na = $&leak_na"
echo "sequencer_clocked_na = $&clock_na"
echo "vcm_active_ua = $&vcm_active_ua"
echo "vcm_off_na = $&vcm_off_na"
.endc
.end
