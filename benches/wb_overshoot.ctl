* ==============================================================================
* wb_overshoot.ctl: peak of a settling signal beyond its final value
* ==============================================================================

* Lines of a .control block, included after wb_settling.ctl, whose signal,
* base, final value and window end they reuse. The deck sets overshoot_from
* and reads peak, overshoot (beyond final in the direction of the step) and
* overshoot_pct (of the step) back.

* peak in the direction of the step
if overshoot_from >= settle_to
  echo "error: peak window of $settle_signal is empty"
  quit 1
end
let peak = 1e30
if final > settle_base
  meas tran peak max $settle_signal from=$&overshoot_from to=$&settle_to
else
  meas tran peak min $settle_signal from=$&overshoot_from to=$&settle_to
end
if peak = 1e30
  echo "error: peak of $settle_signal not measured"
  quit 1
end

let overshoot = peak - final
if final < settle_base
  let overshoot = final - peak
end
let overshoot_pct = 100*overshoot/abs(final - settle_base)
