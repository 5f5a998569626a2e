* ==============================================================================
* wb_loop_margin.ctl: phase margin from Tian's two injections
* ==============================================================================

* Lines of a .control block. The deck names the series voltage source, the
* shunt current source and the node between them in the shell variables
* loop_vsource, loop_isource and loop_node, with every other injection at
* zero. It reads margin (deg), crossings, ugf (Hz, the last crossing) and the
* shell variable loop_ok back.

* voltage injection, then current injection
alter $loop_vsource acmag = 1
alter $loop_isource acmag = 0
ac dec 40 1 1g
set loop_voltage_plot = $curplot
let vy_v = v($loop_node)
let iv_v = i($loop_vsource)
alter $loop_vsource acmag = 0
alter $loop_isource acmag = 1
ac dec 40 1 1g
let vy_i = v($loop_node)
let iv_i = i($loop_vsource)

* loop gain
let vy_v = {$loop_voltage_plot}.vy_v
let iv_v = {$loop_voltage_plot}.iv_v
let loop = -1/(1 - 1/(2*(iv_v*vy_i - vy_v*iv_i) + vy_v + iv_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* worst margin over every unity crossing
let crossings = 0
let margin = 1000
let ugf = 0
let last = length(loop_db) - 1
let k = 0
while k < last
  let here = loop_db[k]
  let next = loop_db[k+1]
  if (here >= 0 & next < 0) | (here < 0 & next >= 0)
    let share = here/(here - next)
    let candidate = 180 + loop_deg[k] + share*(loop_deg[k+1] - loop_deg[k])
    let crossings = crossings + 1
    if candidate < margin
      let margin = candidate
    end
    let ugf = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^share
  end
  let k = k + 1
end

* no crossing, or no gain at DC, is no margin
set loop_ok = 0
if crossings > 0
  if loop_db[0] > 0
    set loop_ok = 1
  end
end
