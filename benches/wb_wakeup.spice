* ==============================================================================
* wb_wakeup.spice: whole-IP wake-up from EN, shared by both ranges
* ==============================================================================

* The including deck sets g100 (1 for gain 100, 0 for gain 10) and tstop.

.include $ROOT/spice/wb_channel.spice
.include $ROOT/spice/wetbridge.spice
.include $ROOT/build/sequencer/wb_sequencer.spice
.include $ROOT/benches/wb_fixture.spice

* KLU, the sparse solver, cut a whole-IP transient by 18 % with the same
* figures (wakeup at tt: 221 s against 270 s of CPU); .noise must not use it
.options klu

.param vd     = 5m
.param ten    = 2u
.param gain   = {10 + 90*g100}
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
vgain gainx 0 {g100*dvdd}
rgain gainx gain 1k
vchop chopx 0 {chop*dvdd}
rchop chopx chop 1k
vclk  clkx  0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk  clkx  clk 100

* ------------------------------------------------------------------------------
* Device, pin load and host input on READY
* ------------------------------------------------------------------------------

xdut avdd dvdd 0 inp inn vcm out en gain chop clk ready wetbridge
xload out mid wb_load
xhost ready dvdd 0 wb_host_input

.control
set num_threads=1
save v(out) v(ready) v(vcm) v(xdut.connect) v(xdut.pull)
save v(xdut.xchannel.ya) v(xdut.xsequencer.released)
tran 10n $&tstop 0 20n
let half = dvdd/2

* final value and last exit from a band of 0.1 % of the step from VCM
let tfinal = tstop - 4u
let vcmend = -1
meas tran vcmend avg v(vcm) from=$&tfinal to=$&tstop
if vcmend < 0
  echo "error: VCM not measured"
  quit 1
end
set settle_signal = "v(out)"
let settle_from = tfinal
let settle_to = tstop
let settle_base = vcmend
let settle_fraction = 0.001
.include $ROOT/benches/wb_settling.ctl
let settle = (tsettle - ten)*1e6

* peak of OUT beyond its final value once CONNECT releases the pin
let tconnect = -1
meas tran tconnect when v(xdut.connect)=$&half rise=1
if tconnect < 0
  echo "error: CONNECT never rose"
  quit 1
end
let overshoot_from = tconnect
.include $ROOT/benches/wb_overshoot.ctl

* Times that set the counts: the release of reset, YA settled behind the hold
* and OUT settled after CONNECT. YA is taken against its own value in the last
* microsecond before PULL falls, because the pull gate couples a step into YA
* as it opens and the pin load moves YA once released.
let trelease = -1
let tpull = -1
meas tran trelease when v(xdut.xsequencer.released)=$&half rise=1
meas tran tpull when v(xdut.pull)=$&half fall=1
if trelease < 0 | tpull < 0
  echo "error: the sequencer never left reset or never released the pull gate"
  quit 1
end
let heldfrom = tpull - 1u
let heldto = tpull - 20n
let yafinal = 1e30
meas tran yafinal avg v(xdut.xchannel.ya) from=$&heldfrom to=$&heldto
let yaband = settle_fraction*abs(yafinal - vcmend)
let yahi = yafinal + yaband
let yalo = yafinal - yaband
let tyaup = -1
let tyadn = -1
meas tran tyaup when v(xdut.xchannel.ya)=$&yahi cross=last to=$&heldto
meas tran tyadn when v(xdut.xchannel.ya)=$&yalo cross=last to=$&heldto
if yafinal = 1e30 | (tyaup < 0 & tyadn < 0)
  echo "error: settling of YA not measured"
  quit 1
end
let tya = tyaup
if tyadn > tyaup
  let tya = tyadn
end
if tya > heldfrom
  echo "YA is still leaving its band in the last microsecond before PULL falls"
end
let release_us = (trelease - ten)*1e6
let ya_settle_us = (tya - ten)*1e6
let pin_settle_us = (tsettle - tconnect)*1e6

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

let margin = (tready - tsettle)*1e6

echo "READY rises $&tready s after start, OUT settles $&tsettle s"
echo "CONNECT rises $&tconnect s after start, OUT peaks at $&peak V"
echo "settle_us = $&settle"
echo "ready_error_pct = $&readyerr"
echo "ready_margin_us = $&margin"
echo "overshoot_v = $&overshoot"
echo "overshoot_pct = $&overshoot_pct"
echo "release_us = $&release_us"
echo "ya_settle_us = $&ya_settle_us"
echo "pin_settle_us = $&pin_settle_us"
.endc
