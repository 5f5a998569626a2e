wetbridge model parameters: gain error, offset, gates and supply states
* ==============================================================================
* model_dc.sp: channel operating points for the model
* ==============================================================================

.include $ROOT/spice/wb_channel.spice
.include $ROOT/benches/wb_fixture.spice
.param vd     = 0
.param g100   = 0
.param en     = 1
.param pulled = 0
.param toff   = 1
.param chop   = 0
.csparam vdd = {vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and bridge
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9
vexc   exc    0 pwl(0 1.8 {toff} 1.8 {toff+5n} 0)
xbridge exc 0 inp inn wb_bridge d={vd/1.8}

* ------------------------------------------------------------------------------
* Controls: EN, and the pin held or released
* ------------------------------------------------------------------------------

ven        enx       0 pwl(0 {en*dvdd} {toff} {en*dvdd} {toff+5n} 0)
ren        enx       en 1k
vpull      pull      0 {pulled*dvdd}
vpull_n    pull_n    0 {(1-pulled)*dvdd}
vconnect   connect   0 {(1-pulled)*dvdd}
vconnect_n connect_n 0 {pulled*dvdd}
vg100      g100      0 {g100*dvdd}
vg100_n    g100_n    0 {(1-g100)*dvdd}

xchop dvdd 0 chopq chopq_n wb_chop chop={chop}
xdut avdd 0 inp inn vcm out en biasok pull pull_n connect connect_n g100 g100_n chopq chopq_n
+ wb_channel
xload out mid wb_load

* ------------------------------------------------------------------------------
* Series gate at mid-range and pull gate near VCM, 10 uA through each
* ------------------------------------------------------------------------------

vgate_in  gate_in  0 1.15
igate     gate_out 0 10u
xgate avdd 0 gate_in gate_out gate_vcm dvdd_off dvdd_on dvdd_on dvdd_off wb_hold
vgate_vcm gate_vcm 0 0.9
vpull_in  pull_in  0 0.91
ipull     0 pull_vcm 10u
xpull avdd 0 pull_in pull_in pull_vcm dvdd_on dvdd_off dvdd_off dvdd_on wb_hold
vdvdd_on  dvdd_on  0 {dvdd}
vdvdd_off dvdd_off 0 0

.control
set num_threads=1

* results live in the constant plot, across analyses
let outp = 0
let outn = 0
let error = 0
let offset_v = 0
let series_ohm = 0
let pull_ohm = 0
let active_ua = 0
let waking_ua = 0
let off_na = 0

* gain error in both ranges from +-5 mV, as a fraction
let vdiff = 5m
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
  let nominal = 10 + 90*$range
  let error = (outp - outn)/(2*vdiff)/nominal - 1
  if $range = 0
    echo "error_g10 = $&error"
  else
    echo "error_g100 = $&error"
  end
end

* input offset at gain 100, and the gates' resistance
alterparam vd = 0
reset
op
let offset_v = (v(out) - v(vcm))/100
echo "offset_v = $&offset_v"
let series_ohm = (v(gate_in) - v(gate_out))/10u
let pull_ohm = (v(pull_vcm) - v(pull_in))/10u
echo "series_ohm = $&series_ohm"
echo "pull_ohm = $&pull_ohm"

* AVDD current: active at +5 mV and gain 100, then held
alterparam vd = 5m
reset
op
let active_ua = -i(vavdd)*1e6
alterparam pulled = 1
reset
op
let waking_ua = -i(vavdd)*1e6

* Powered down from a held burst, as the supply bench measures it: an
* operating point with EN low can settle where the transient never goes.
let off = 1
alterparam toff = 1u
reset
save i(vavdd)
tran 10n 25u 0 20n
meas tran off avg i(vavdd) from=17u to=25u
if off = 1
  echo "error: the powered-down current was not measured"
  quit 1
end
let off_na = -off*1e9
echo "active_ua = $&active_ua"
echo "waking_ua = $&waking_ua"
echo "off_na = $&off_na"
.endc
.end
