wetbridge READY against OUT settling: negative input, range changes, supply ramp
* ==============================================================================
* ready.sp: READY never rises before OUT is within 0.1 %
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/spice/wetbridge.spice
.include $ROOT/build/sequencer/wb_sequencer.spice
.include $ROOT/benches/wb_fixture.spice

* case settings, changed between runs; pair 0 runs a negative input in
* each range, pair 1 a range change each way, pair 2 a supply ramp with EN high
.param vd      = 5m
.param gstart  = 1
.param gend    = 1
.param tchange = 0
.param ten     = 2u
.param ramped  = 0
.param pair    = 0
.csparam dvdd  = {dvdd}
.csparam pair  = {pair}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

* steady, or a 10 us ramp from zero at ten
vavdd  avdd   0 pwl(0 {vdd*(1-ramped)}  {ten} {vdd*(1-ramped)}  {ten+10u} {vdd})
vdvdd  dvdd   0 pwl(0 {dvdd*(1-ramped)} {ten} {dvdd*(1-ramped)} {ten+10u} {dvdd})
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

* ------------------------------------------------------------------------------
* Bridge, excited together with EN
* ------------------------------------------------------------------------------

vexc exc 0 pwl(0 0 {ten} 0 {ten+5n+ramped*10u} 1.8)
xbridge exc 0 inp inn wb_bridge d={vd/1.8}

* ------------------------------------------------------------------------------
* Logic inputs; EN follows the ramp, GAIN moves from gstart to gend at tchange
* ------------------------------------------------------------------------------

ven   enx   0 pwl(0 0 {ten} 0 {ten+5n+ramped*10u} {dvdd})
ren   enx   en 1k
vgain gainx 0 pwl(0 {gstart*dvdd} {tchange+ten} {gstart*dvdd} {tchange+ten+5n} {gend*dvdd})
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

* results live in the constant plot, across analyses
let half = dvdd/2
let worst = 1e3
let unsettled = 0
let margin = 0

set cases = ( 1 2 )
if pair = 1
  set cases = ( 3 4 )
end
if pair = 2
  set cases = ( 5 )
end

* cases: 1 -5 mV at gain 100, 2 -5 mV at gain 10, 3 gain 10 to 100,
* 4 gain 100 to 10, 5 supply ramp at gain 100 and +5 mV
foreach case $cases

  * settings of the case
  set signed = 5m
  set start = 1
  set end = 1
  set change = 0
  set stop = 60u
  set ramp = 0
  if $case = 5
    set ramp = 1
    set stop = 70u
  end
  if $case = 1
    set signed = -5m
  end
  if $case = 2
    set signed = -5m
    set start = 0
    set end = 0
    set stop = 40u
  end
  if $case = 3
    set start = 0
    set change = 30u
    set stop = 90u
  end
  if $case = 4
    set end = 0
    set change = 45u
    set stop = 85u
  end
  alterparam vd = $signed
  alterparam gstart = $start
  alterparam gend = $end
  alterparam tchange = $change
  alterparam ramped = $ramp
  reset
  tran 10n $stop 0 20n

  * final value and band of the step from VCM
  let tstop = $stop
  let tfinal = tstop - 4u
  let final = -1
  let vcmend = -1
  meas tran final  avg v(out) from=$&tfinal to=$&tstop
  meas tran vcmend avg v(vcm) from=$&tfinal to=$&tstop
  if final < 0 | vcmend < 0
    echo "error: final value of case $case not measured"
    quit 1
  end
  let band = 0.001*abs(final - vcmend)
  let hi = final + band
  let lo = final - band

  * last exit from the band and the READY rise after the change
  let tup = -1
  let tdn = -1
  let tready = -1
  meas tran tup when v(out)=$&hi cross=last
  meas tran tdn when v(out)=$&lo cross=last
  meas tran tready when v(ready)=$&half rise=1 td=$change
  if tready < 0 | (tup < 0 & tdn < 0)
    echo "error: READY or settling of case $case not measured"
    quit 1
  end
  let tsettle = tup
  if tdn > tup
    let tsettle = tdn
  end
  let margin = (tready - tsettle)*1e6
  echo "margin_case$case = $&margin"
  if margin < worst
    let worst = margin
  end
  if margin < 0
    let unsettled = unsettled + 1
  end
end

echo "unsettled_cases = $&unsettled"
echo "worst_margin_us = $&worst"
.endc
.end
