wetbridge READY against OUT settling: negative input, range changes, supply ramp
* ==============================================================================
* ready.sp: READY never rises before OUT is within 0.1 %
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/spice/wetbridge.spice
.include $ROOT/build/sequencer/wb_sequencer.spice
.include $ROOT/benches/wb_fixture.spice

* KLU, the sparse solver, cut a whole-IP transient by 18 % with the same
* figures (wakeup at tt: 221 s against 270 s of CPU); .noise must not use it
.options klu

* case settings, set by the control block for the case that ready_case picks
.param vd      = 5m
.param gstart  = 1
.param gend    = 1
.param tchange = 0
.param ten     = 2u
.param ramped  = 0
.param ready_case = 1
.param chop    = 0
.csparam dvdd       = {dvdd}
.csparam ready_case = {ready_case}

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
save v(out) v(ready) v(vcm)

* results live in the constant plot, across analyses
let half = dvdd/2
let worst = 1e3
let unsettled = 0
let margin = 0

* one case a run, so that the cases run side by side
set cases = "$&ready_case"

* each case ends about 6.5 us after its READY, so that the final value of OUT
* is taken from 2.5 us after READY on
* cases: 1 -5 mV at gain 100, 2 -5 mV at gain 10, 3 gain 10 to 100,
* 4 gain 100 to 10, 5 supply ramp at gain 100 and +5 mV
foreach case $cases

  * settings of the case
  set signed = 5m
  set start = 1
  set end = 1
  set change = 0
  set stop = 37u
  set ramp = 0
  if $case = 5
    set ramp = 1
    set stop = 45u
  end
  if $case = 1
    set signed = -5m
  end
  if $case = 2
    set signed = -5m
    set start = 0
    set end = 0
    set stop = 16u
  end
  if $case = 3
    set start = 0
    set change = 15u
    set stop = 53u
  end
  if $case = 4
    set end = 0
    set change = 32u
    set stop = 49u
  end
  alterparam vd = $signed
  alterparam gstart = $start
  alterparam gend = $end
  alterparam tchange = $change
  alterparam ramped = $ramp
  reset
  tran 10n $stop 0 20n

  * final value and last exit from a band of 0.1 % of the step from VCM
  let tstop = $stop
  let tfinal = tstop - 4u
  let vcmend = -1
  meas tran vcmend avg v(vcm) from=$&tfinal to=$&tstop
  if vcmend < 0
    echo "error: VCM of case $case not measured"
    quit 1
  end
  set settle_signal = "v(out)"
  let settle_from = tfinal
  let settle_to = tstop
  let settle_base = vcmend
  let settle_fraction = 0.001
  .include $ROOT/benches/wb_settling.ctl

  * READY rise after the change
  let tready = -1
  meas tran tready when v(ready)=$&half rise=1 td=$change
  if tready < 0
    echo "error: READY of case $case never rose"
    quit 1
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
