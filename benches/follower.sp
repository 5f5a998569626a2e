wb_mdoa unity-gain follower, loaded as XA in the channel
* ==============================================================================
* follower.sp: phase margin of one op-amp as a follower
* ==============================================================================

.include $ROOT/spice/wb_bias.spice
.include $ROOT/spice/wb_feedback.spice
.include $ROOT/spice/wb_hold.spice
.include $ROOT/benches/wb_fixture.spice
.param chop = 0

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9

* EN high, gain-10 range, pin released
xcontrols dvdd 0 en pull pull_n connect connect_n g100 g100_n chopq chopq_n wb_controls g100=0 chop={chop}

xbias avdd 0 en nbias pcas pdn biasok wb_bias

* ------------------------------------------------------------------------------
* Follower, wired as XB
* ------------------------------------------------------------------------------

* P2 sees the gain-10 tap of a string held at 0.9 V at both ends
xsource avdd 0 mid vcm fb g100 g100_n wb_feedback
xdut avdd 0 mid mid fb out out_drive nbias pcas pdn en chopq chopq_n wb_mdoa

* Tian injection between the output and its N2 net
vloop out out_drive 0 ac 0
iloop 0 out 0 ac 0

* ------------------------------------------------------------------------------
* Load of XA: string to VCM, hold gate and pin
* ------------------------------------------------------------------------------

xstring avdd 0 out vcm fb_load g100 g100_n wb_feedback
xhold   avdd 0 out pin vcm pull pull_n connect connect_n wb_hold
xload   pin mid wb_load

* estimated routes between the blocks, as in the channel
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
echo "follower: $&margin deg over $&crossings crossing(s)"
echo "pm_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
