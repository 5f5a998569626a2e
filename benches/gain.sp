wetbridge DC gain error at gain 10 and 100
* ==============================================================================
* gain.sp: DC gain error and series gate resistance
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice
.param vd        = 0
.param g100      = 0
.param bridge_cm = 0.9
.param vexc      = {2*bridge_cm}
.param chop      = 0
.csparam dvdd      = {dvdd}
.csparam vdd       = {vdd}
.csparam bridge_cm = {bridge_cm}

* ------------------------------------------------------------------------------
* Supplies, reference and bridge
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9
vexc   exc    0 {vexc}
xbridge exc 0 inp inn wb_bridge d={vd/vexc}

* ------------------------------------------------------------------------------
* Controls, pin released
* ------------------------------------------------------------------------------

vdvdd dvdd 0 {dvdd}
xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100={g100} chop={chop}

xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

* ------------------------------------------------------------------------------
* Series gate alone, 10 uA through it
* ------------------------------------------------------------------------------

vgate_in gate_in 0 0.95
igate    gate_out 0 10u
xgate avdd 0 gate_in gate_out gate_vcm pull pull_n connect connect_n wb_hold
vgate_vcm gate_vcm 0 0.9

.control
set num_threads=1

* results live in the constant plot, across analyses
let outp = 0
let outn = 0
let nominal = 0
let error = 0

* gain error in both ranges from +-5 mV, with the bridge at bridge_cm and then
* excited from AVDD, which puts its common mode at AVDD/2
let vdiff = 5m
let fixed_excitation = 2*bridge_cm
foreach ratiometric 0 1
  if $ratiometric = 0
    alterparam vexc = $&fixed_excitation
    set tag = ""
  else
    alterparam vexc = $&vdd
    set tag = "ratio_"
  end
  foreach range 0 1
    alterparam g100 = $range
    alterparam vd = 5m
    reset
    op
    let outp = v(out)
    alterparam vd = -5m
    reset
    op
    let outn = v(out)
    let nominal = 10
    if $range = 1
      let nominal = 100
    end
    let error = 100*((outp - outn)/(2*vdiff)/nominal - 1)
    if $range = 0
      echo "error_{$tag}g10_pct = $&error"
    else
      echo "error_{$tag}g100_pct = $&error"
    end
  end
end

* series gate resistance near mid-rail
foreach tag 085 095 110
  let level = $tag/100
  alter vgate_in dc = $&level
  op
  let ohm = (v(gate_in) - v(gate_out))/10u
  echo "hold_ohm_$tag = $&ohm"
end
.endc
.end
