wetbridge wake-up from EN, gain 100, +5 mV
* ==============================================================================
* wakeup.sp: EN to settled output at gain 100
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/spice/wetbridge.spice
.include $ROOT/build/sequencer/wb_sequencer.spice
.include $ROOT/benches/wb_fixture.spice

.param vd     = 5m
.param gain   = 100
.param ten    = 2u
.param tstop  = 70u
.csparam vd    = {vd}
.csparam gain  = {gain}
.csparam ten   = {ten}
.csparam tstop = {tstop}
.csparam dvdd  = {dvdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

* ------------------------------------------------------------------------------
* Bridge, excited together with EN
* ------------------------------------------------------------------------------

vexc exc 0 pwl(0 0 {ten} 0 {ten+5n} 1.8)
xbridge exc 0 inp inn wb_bridge d={vd/1.8}

* ------------------------------------------------------------------------------
* Logic inputs, 5 ns edges through source resistance
* ------------------------------------------------------------------------------

ven   enx   0 pwl(0 0 {ten} 0 {ten+5n} {dvdd})
ren   enx   en 1k
vgain gainx 0 {dvdd}
rgain gainx gain 1k
vclk  clkx  0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk  clkx  clk 100

* ------------------------------------------------------------------------------
* Device and pin load
* ------------------------------------------------------------------------------

xdut avdd dvdd 0 inp inn vcm out en gain clk ready wetbridge
xload out mid wb_load

.control
set num_threads=1
save v(out) v(ready) v(vcm)
tran 10n $&tstop 0 20n
let tfinal = tstop - 4u
let half = dvdd/2

* final value and 0.1 % band of the step from VCM
let final = -1
let vcmend = -1
meas tran final  avg v(out) from=$&tfinal to=$&tstop
meas tran vcmend avg v(vcm) from=$&tfinal to=$&tstop
if final < 0 | vcmend < 0
  echo "error: final value not measured"
  quit 1
end
let band = 0.001*abs(final - vcmend)
let hi = final + band
let lo = final - band

* last exit from the band
let tup = -1
let tdn = -1
meas tran tup when v(out)=$&hi cross=last
meas tran tdn when v(out)=$&lo cross=last
if tup < 0 & tdn < 0
  echo "error: OUT never crossed the settling band"
  quit 1
end
let tlast = tup
if tdn > tup
  let tlast = tdn
end
let settle = (tlast - ten)*1e6

* OUT when READY rises
let tready = -1
meas tran tready when v(ready)=$&half rise=1
if tready < 0
  echo "error: READY never rose"
  quit 1
end
let outready = -1
let vcmready = -1
meas tran outready find v(out) at=$&tready
meas tran vcmready find v(vcm) at=$&tready
if outready < 0 | vcmready < 0
  echo "error: OUT at READY not measured"
  quit 1
end
let ideal = gain*vd
let readyerr = 100*(outready - vcmready - ideal)/ideal

let margin = (tready - tlast)*1e6

echo "READY rises $&tready s after start, OUT settles $&tlast s"
echo "settle_us = $&settle"
echo "ready_error_pct = $&readyerr"
echo "ready_margin_us = $&margin"
.endc
.end
