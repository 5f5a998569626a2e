wetbridge loop stability, outer loop and XB follower
* ==============================================================================
* stability.sp: phase margin of the outer loop and of XB
* ==============================================================================

.include $ROOT/benches/wb_fixture.spice
.param g100 = 0
.param held = 1
.param chop = 0

* ------------------------------------------------------------------------------
* Supplies, reference, bridge and pin load
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vdvdd  dvdd   0 {dvdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50
vmid   mid    0 0.9
vexc   exc    0 1.8
xbridge exc 0 inp inn wb_bridge d=0

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

ren        dvdd       en        1k
vg100      g100_src   0         {g100*dvdd}
vg100_n    g100_n_src 0         {(1-g100)*dvdd}
vpull      pull_src   0         {held*dvdd}
vpull_n    pull_n_src 0         {(1-held)*dvdd}
vconnect   con_src    0         {(1-held)*dvdd}
vconnect_n con_n_src  0         {held*dvdd}
rg100      g100_src   g100      1k
rg100_n    g100_n_src g100_n    1k
rpull      pull_src   pull      1k
rpull_n    pull_n_src pull_n    1k
rconnect   con_src    connect   1k
rconnect_n con_n_src  connect_n 1k

xchop      dvdd       0         chopq chopq_n wb_chop chop={chop}

* ------------------------------------------------------------------------------
* Outer loop, wired as the channel
* ------------------------------------------------------------------------------

xbias avdd 0 en nbias pcas pdn biasok wb_bias
xa avdd 0 inp inn vcm     yb ya nbias pcas pdn en chopq chopq_n wb_mdoa
xb avdd 0 inn inp fb_gate yb yb nbias pcas pdn en chopq chopq_n wb_mdoa
xfeedback avdd 0 ya vcm fb g100 g100_n wb_feedback
xhold     avdd 0 ya out vcm pull pull_n connect connect_n wb_hold
xload out mid wb_load

* Tian injection between the tap and the gate of XB
vouter  fb_gate fb 0 ac 0
iouter  0 fb_gate 0 ac 0

* estimated wire capacitance, as in the channel
cwire_ya    ya    0 0.15p
cwire_yb    yb    0 0.15p
cwire_fb    fb    0 0.05p
cwire_nbias nbias 0 0.10p
cwire_pcas  pcas  0 0.10p

* ------------------------------------------------------------------------------
* XB alone as a follower
* ------------------------------------------------------------------------------

* P2 sees the gain-10 tap of a string held at 0.9 V at both ends, and the
* load copy of XA closes its own loop through N1 so that its N2 gate moves
* with YB as in the channel.
vtop_inner top_inner 0 0.9
xbias_inner avdd 0 en nbias_inner pcas_inner pdn_inner biasok_inner wb_bias
xfeedback_inner avdd 0 top_inner vcm fb_inner g100_inner dvdd wb_feedback
rg100_inner g100_inner 0 1k
xb_inner avdd 0 inn inp fb_inner yb_inner yb_inner_drive nbias_inner pcas_inner
+ pdn_inner en chopq chopq_n wb_mdoa
xa_load  avdd 0 vcm ya_load vcm yb_inner ya_load nbias_inner pcas_inner
+ pdn_inner en chopq chopq_n wb_mdoa

* Tian injection between the output of XB and its N2 net
vinner  yb_inner yb_inner_drive 0 ac 0
iinner  0 yb_inner 0 ac 0

cwire_yb_inner    yb_inner    0 0.15p
cwire_fb_inner    fb_inner    0 0.05p
cwire_nbias_inner nbias_inner 0 0.10p
cwire_pcas_inner  pcas_inner  0 0.10p

.control
set num_threads=1

* Results are kept in shell variables, because every analysis opens a new plot.
set outer_failed = 0
set inner_failed = 0
set pm_outer = 1000
set pm_inner = 1000

* ------------------------------------------------------------------------------
* Outer loop, both ranges, pin held and released
* ------------------------------------------------------------------------------

foreach range 0 1
  foreach hold 1 0
    alterparam g100 = $range
    alterparam held = $hold
    reset
    set loop_vsource = vouter
    set loop_isource = iouter
    set loop_node = fb_gate
    .include $ROOT/benches/wb_loop_margin.ctl
    if $loop_ok = 1
      echo "outer loop g100=$range held=$hold: $&margin deg over $&crossings crossing(s)"
      let worst = $pm_outer
      if margin < worst
        set pm_outer = "$&margin"
      end
    else
      echo "error: outer loop g100=$range held=$hold has no valid unity crossing"
      set outer_failed = 1
    end
  end
end

* ------------------------------------------------------------------------------
* XB follower, gain-10 tap
* ------------------------------------------------------------------------------

alterparam g100 = 0
alterparam held = 1
reset
alter vouter acmag = 0
alter iouter acmag = 0
set loop_vsource = vinner
set loop_isource = iinner
set loop_node = yb_inner
.include $ROOT/benches/wb_loop_margin.ctl
if $loop_ok = 1
  echo "XB follower: $&margin deg over $&crossings crossing(s)"
  set pm_inner = "$&margin"
else
  echo "error: XB follower loop has no valid unity crossing"
  set inner_failed = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $outer_failed = 0
  echo "pm_outer_deg = $pm_outer"
end
if $inner_failed = 0
  echo "pm_inner_deg = $pm_inner"
end
if $outer_failed > 0 | $inner_failed > 0
  quit 1
end
.endc

.end
