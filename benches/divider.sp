wb_feedback divider ratio at gain 100
* ==============================================================================
* divider.sp: gain-100 ratio of the drawn string, loaded as XB loads it
* ==============================================================================

.include $ROOT/spice/wb_feedback.spice

.param vtop = 0.4

* ------------------------------------------------------------------------------
* Supplies, reference and range
* ------------------------------------------------------------------------------

vavdd  avdd   0 {vdd}
vref   vcmsrc 0 0.9
rvcm   vcmsrc vcm 50

* gain 100: G100 high and G100_N low, from DVDD as the sequencer drives them
vg100   g100   0 {dvdd}
vg100_n g100_n 0 0

* TOP is driven as YA drives it, at one end of the full-scale output
vtop top 0 {vtop}

xdut avdd 0 top vcm fb g100 g100_n wb_feedback

* ------------------------------------------------------------------------------
* Load of FB: one input device of XB (xp2 of spice/wb_mdoa.spice)
* ------------------------------------------------------------------------------

* Source and body on its tail, which carries half of the pair's 20 uA; the
* drain sits at STAGE1's level in the channel.
xload  stage1 fb tail tail sky130_fd_pr__nfet_01v8 w=88 l=8 ad=25.52 as=25.52 pd=176.58 ps=176.58
vstage stage1 0 0.6
itail  tail   0 10u

.control
set num_threads=1

* The error is taken against the cell's own VCM node, after the 50 Ohm
* source, so that the reference's drop from the string current is not
* counted as a ratio error.
let worst = 0
foreach level 0.4 1.4
  alterparam vtop = $level
  reset
  op
  let ratio = (v(fb) - v(vcm))/(v(top) - v(vcm))
  let error = 100*(ratio/0.02 - 1)
  echo "divider: TOP = $level V, VCM node $&v(vcm) V, FB $&v(fb) V, error $&error %"
  if abs(error) > abs(worst)
    let worst = error
  end
end
echo "error_g100_pct = $&worst"
.endc
.end
