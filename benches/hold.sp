wb_hold slope of OUT against IN with the series gate connected
* ==============================================================================
* hold.sp: incremental slope error and series resistance of the hold
* ==============================================================================

.include $ROOT/benches/wb_fixture.spice
.param chop = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

* ------------------------------------------------------------------------------
* Controls, series gate connected and pull gate open
* ------------------------------------------------------------------------------

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=0 chop={chop}

* ------------------------------------------------------------------------------
* Hold into the pin load
* ------------------------------------------------------------------------------

* IN stands for YA and is driven with no source resistance
vin   in  0 0.9
xdut  avdd 0 in out vcm pull pull_n connect connect_n wb_hold
xload out mid wb_load

* series gate alone, 10 uA through it as in the gain bench
vgate_in gate_in  0 0.95
igate    gate_out 0 10u
xgate    avdd 0 gate_in gate_out vcm pull pull_n connect connect_n wb_hold

.control
set num_threads=1

* The slope is a difference of two points 10 mV apart, so each point must hold
* far better than 1 uV; the default tolerances allow tens of microvolts.
option reltol=1e-7 vntol=1e-10 abstol=1e-15

.include $ROOT/benches/wb_slope.ctl
let low  = 0.25
let high = 1.55
let step = 10m

* ------------------------------------------------------------------------------
* Slope of the hold over the output range, in steps of 10 mV
* ------------------------------------------------------------------------------

dc vin 0.25 1.55 10m
let faults = 1
let faults = sweep_faults(v(in), v(out), low, high, step)
if faults > 0
  echo "error: the sweep of IN is not 0.25 to 1.55 V in steps of 10 mV with OUT beside it"
  quit 1
end
let error = worst_pct(slope_pct(v(in), v(out)))
echo "error_pct = $&error"

* ------------------------------------------------------------------------------
* Series gate resistance near mid-rail
* ------------------------------------------------------------------------------

foreach tag 085 095 110
  let level = $tag/100
  alter vgate_in dc = $&level
  op
  let ohm = (v(gate_in) - v(gate_out))/10u
  echo "hold_ohm_$tag = $&ohm"
end
.endc
.end
