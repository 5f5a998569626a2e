wetbridge reference start-up from EN and from a supply ramp
* ==============================================================================
* startup.sp: reference current after EN and after a supply ramp
* ==============================================================================

.include $ROOT/benches/wb_fixture.spice

.param ten   = 2u
.param chop  = 0
.param tramp = 2u
.param tstop = 30u
.csparam ten   = {ten}
.csparam tramp = {tramp}
.csparam tstop = {tstop}
.csparam vdd   = {vdd}
.csparam dvdd  = {dvdd}

* ------------------------------------------------------------------------------
* Reference from EN, on a steady supply
* ------------------------------------------------------------------------------

vsteady  steady   0 {vdd}
vbias_en bias_en  0 {vdd}
ven      enx      0 pwl(0 0 {ten} 0 {ten+5n} {dvdd})
ren      enx en_a 1k
xbias_en bias_en 0 en_a nbias_a pcas_a pdn_a biasok_a wb_bias
xload_a1 steady 0 mid_a mid_a mid_a out_a1 out_a1 nbias_a pcas_a pdn_a en_a chopq_a chopq_n_a wb_mdoa
xload_a2 steady 0 mid_a mid_a mid_a out_a2 out_a2 nbias_a pcas_a pdn_a en_a chopq_a chopq_n_a wb_mdoa
vmid_a   mid_a 0 0.9
xchop_a  steady 0 chopq_a chopq_n_a wb_chop chop={chop}

* ------------------------------------------------------------------------------
* Supply ramp of 10 us with EN tied high
* ------------------------------------------------------------------------------

vramp    ramp     0 pwl(0 0 {tramp} 0 {tramp+10u} {vdd})
vdramp   dramp    0 pwl(0 0 {tramp} 0 {tramp+10u} {dvdd})
vbias_rp bias_rp  0 pwl(0 0 {tramp} 0 {tramp+10u} {vdd})
ren_b    dramp en_b 1k
xbias_rp bias_rp 0 en_b nbias_b pcas_b pdn_b biasok_b wb_bias
xload_b1 ramp 0 mid_b mid_b mid_b out_b1 out_b1 nbias_b pcas_b pdn_b en_b chopq_b chopq_n_b wb_mdoa
xload_b2 ramp 0 mid_b mid_b mid_b out_b2 out_b2 nbias_b pcas_b pdn_b en_b chopq_b chopq_n_b wb_mdoa
vmid_b   mid_b 0 0.9
xchop_b  dramp 0 chopq_b chopq_n_b wb_chop chop={chop}

.control
set num_threads=1
save i(vbias_en) i(vbias_rp) v(ramp)
tran 10n $&tstop 0 20n

let tfinal = tstop - 4u

* reference current within 5 % of final, from EN
set settle_signal = "i(vbias_en)"
let settle_from = tfinal
let settle_to = tstop
let settle_base = 0
let settle_fraction = 0.05
.include $ROOT/benches/wb_settling.ctl
let enable_us = (tsettle - ten)*1e6

* reference current within 5 % of final, from 90 % of the ramp
let t90 = -1
let level = 0.9*vdd
meas tran t90 when v(ramp)=$&level rise=1
if t90 < 0
  echo "error: the supply ramp never reached 90 %"
  quit 1
end
set settle_signal = "i(vbias_rp)"
.include $ROOT/benches/wb_settling.ctl
let ramp_us = (tsettle - t90)*1e6

* a current already in its band at 90 % of the ramp has no wait
if ramp_us < 0
  echo "reference current within 5 % $&ramp_us us before AVDD reached 90 %"
  let ramp_us = 0
end

echo "enable_us = $&enable_us"
echo "ramp_us = $&ramp_us"
.endc
.end
