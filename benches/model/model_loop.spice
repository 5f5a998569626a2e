* ==============================================================================
* model_loop.spice: op-amp loop gain as a follower, XA's or XB's load
* ==============================================================================

* The including deck loads the output net out as YA or as YB.

.include $ROOT/benches/wb_fixture.spice

.param chop = 0

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=0 chop={chop}
xbias avdd 0 en nbias pcas pdn biasok wb_bias

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------

xsource avdd 0 mid vcm fb g100 g100_n wb_feedback
xdut avdd 0 mid mid fb out out_drive nbias pcas pdn en chopq chopq_n wb_mdoa

* Tian injection between the output and its N2 net
vloop out out_drive 0 ac 0
iloop 0 out 0 ac 0

cwire_out   out   0 0.15p
cwire_fb    fb    0 0.05p
cwire_nbias nbias 0 0.10p
cwire_pcas  pcas  0 0.10p

.control
set num_threads=1
set loop_vsource = vloop
set loop_isource = iloop
set loop_node = out
.include $ROOT/benches/wb_loop_margin.ctl
if $loop_ok = 0
  echo "error: the follower loop has no unity crossing with gain at DC"
  quit 1
end
let ugf_mhz = ugf/1e6

* Gain-bandwidth well below the crossing, where the op-amp is an integrator:
* the sweep has 40 points a decade from 1 Hz, so point 200 is 100 kHz.
let low = 200
if abs(real(frequency[low]) - 1e5) > 1
  echo "error: the sweep has no point at 100 kHz"
  quit 1
end
let gbw_mhz = 0.1*10^(loop_db[low]/20)
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
.endc
