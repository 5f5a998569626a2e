wetbridge model parameters: op-amp output resistance under a load step
* ==============================================================================
* model_output.sp: output resistance of one op-amp loaded as XA
* ==============================================================================

.include $ROOT/benches/wb_fixture.spice
.param tstep = 2u
.param tread = 300n
.param istep = 10u
.param chop  = 0
.csparam tstep = {tstep}
.csparam tread = {tread}
.csparam istep = {istep}

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=0 chop={chop}
xbias avdd 0 en nbias pcas pdn biasok wb_bias

* ------------------------------------------------------------------------------
* Op-amp held at 0.9 V by a servo far slower than the read-out
* ------------------------------------------------------------------------------

* The servo's 1 s time constant leaves the first stage where it was, so the
* output moves only through the output stage and its Miller loop.
xdut   avdd 0 mid mid mid servo out nbias pcas pdn en chopq chopq_n wb_mdoa
rservo out servo 1meg
cservo servo 0 1u
iload  out 0 pulse(0 {istep} {tstep} 5n 5n 1 2)

xstring avdd 0 out vcm fb_load g100 g100_n wb_feedback
cwire_out   out   0 0.15p
cwire_nbias nbias 0 0.10p
cwire_pcas  pcas  0 0.10p

.control
set num_threads=1
tran 5n 2.5u 0 10n
let before = tstep - 20n
let after = tstep + tread
let vbefore = -1
let vafter = -1
meas tran vbefore find v(out) at=$&before
meas tran vafter find v(out) at=$&after
if vbefore < 0 | vafter < 0
  echo "error: the output was not measured around the load step"
  quit 1
end
let out_ohm = (vbefore - vafter)/istep
echo "out_ohm = $&out_ohm"
.endc
.end
