wetbridge model parameters: reference start-up and op-amp wake and slew
* ==============================================================================
* model_wake.sp: reference start-up, op-amp wake and slew as XA and XB
* ==============================================================================

.include $ROOT/benches/wb_fixture.spice
.param ten   = 2u
.param tup   = 10u
.param tdown = 14u
.param tstop = 18u
.param chop  = 0
.csparam ten   = {ten}
.csparam tup   = {tup}
.csparam tdown = {tdown}
.csparam tstop = {tstop}
.csparam vdd   = {vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

ven  enx 0 pwl(0 0 {ten} 0 {ten+5n} {dvdd})
ren  enx en 1k
rpull      pull   0    1k
rpull_n    dvdd   pull_n 1k
rconnect   dvdd   connect 1k
rconnect_n connect_n 0 1k
vg100      g100   0 0
vg100_n    g100_n 0 {dvdd}

xchop dvdd 0 chopq chopq_n wb_chop chop={chop}
xbias avdd 0 en nbias pcas pdn biasok wb_bias

* ------------------------------------------------------------------------------
* Followers loaded as XA and as XB
* ------------------------------------------------------------------------------

* Both inputs step by 0.5 V each way once the followers are awake. Follower a
* drives the string, the hold and the pin; follower b drives the second pairs
* of two op-amps, which a reference of their own biases, so that the first
* reference carries two op-amps as in the channel.
vin in 0 pwl(0 0.9 {tup} 0.9 {tup+5n} 1.4 {tdown} 1.4 {tdown+5n} 0.4)
xfollow_a avdd 0 mid mid in out_a out_a nbias pcas pdn en chopq chopq_n wb_mdoa
xfollow_b avdd 0 mid mid in out_b out_b nbias pcas pdn en chopq chopq_n wb_mdoa

xstring avdd 0 out_a vcm fb_load g100 g100_n wb_feedback
xhold   avdd 0 out_a pin vcm pull pull_n connect connect_n wb_hold
xload   pin mid wb_load

xbias_load avdd 0 en nbias_load pcas_load pdn_load biasok_load wb_bias
xgate_1 avdd 0 mid gate_1 mid out_b gate_1 nbias_load pcas_load pdn_load en chopq chopq_n wb_mdoa
xgate_2 avdd 0 mid gate_2 mid out_b gate_2 nbias_load pcas_load pdn_load en chopq chopq_n wb_mdoa
xstring_1 avdd 0 gate_1 vcm fb_1 g100 g100_n wb_feedback
xstring_2 avdd 0 gate_2 vcm fb_2 g100 g100_n wb_feedback

* estimated routes, as in the channel
cwire_out_a out_a 0 0.15p
cwire_out_b out_b 0 0.15p
cwire_nbias nbias 0 0.10p
cwire_pcas  pcas  0 0.10p

.control
set num_threads=1
save v(out_a) v(out_b) v(nbias) v(biasok) v(in)
tran 10n $&tstop 0 20n
let half = vdd/2

* BIASOK, and the bias at 90 % of its value before the input steps
let tbiasok = -1
meas tran tbiasok when v(biasok)=$&half rise=1
if tbiasok < 0
  echo "error: BIASOK never rose"
  quit 1
end
let nbias_from = tup - 2u
let nbias_final = -1
meas tran nbias_final avg v(nbias) from=$&nbias_from to=$&tup
let nbias90 = 0.9*nbias_final
let t90 = -1
meas tran t90 when v(nbias)=$&nbias90 rise=1
if nbias_final <= 0 | t90 < 0
  echo "error: NBIAS never reached 90 % of its value"
  quit 1
end

let biasok_us = (tbiasok - ten)*1e6
let biased_us = (t90 - ten)*1e6
echo "biasok_us = $&biasok_us"
echo "biased_us = $&biased_us"

* Each follower's dip as its output stage turns on, its recovery to half way
* back to its input, and its slew from 20 to 80 % of each input step
foreach side a b
  let vstart = 1e30
  let tawake = -1
  let t20 = -1
  let t80 = -1
  let s80 = -1
  let s20 = -1
  meas tran vstart min v(out_$side) from=$&ten to=$&tup
  let vhalf = (vstart + 0.9)/2
  meas tran tawake when v(out_$side)=$&vhalf rise=1 from=$&ten to=$&tup
  meas tran t20 when v(out_$side)=1.0 rise=1 from=$&tup
  meas tran t80 when v(out_$side)=1.3 rise=1 from=$&tup
  meas tran s80 when v(out_$side)=1.2 fall=1 from=$&tdown
  meas tran s20 when v(out_$side)=0.6 fall=1 from=$&tdown
  if vstart = 1e30 | tawake < 0 | t20 < 0 | t80 < 0 | s80 < 0 | s20 < 0
    echo "error: the wake-up or the slew of follower $side was not measured"
    quit 1
  end
  let awake_us = (tawake - ten)*1e6
  let slew_up = 0.3/((t80 - t20)*1e6)
  let slew_down = 0.6/((s20 - s80)*1e6)
  echo "start_{$side}_v = $&vstart"
  echo "awake_{$side}_us = $&awake_us"
  echo "slew_up_{$side} = $&slew_up"
  echo "slew_down_{$side} = $&slew_down"
end
.endc
.end
