wb_slope.ctl on known sweeps
* ==============================================================================
* slope.sp: known answers of the incremental slope measurement
* ==============================================================================

.include case.spice

.control
set num_threads=1
.include $ROOT/benches/wb_slope.ctl

let low  = 0.25
let high = 1.55
let step = 10m

* A parabola bent up or down about 0.7 or 1.1 V puts the worst at either end
* of the sweep with either sign. The last case is 200 Ohm into 100 kOhm.
* compose joins a value to a minus sign after it, so negative values stand in
* parentheses.
compose known_in     start=0.25 stop=1.55 step=10m
compose known_gain   values 1     1        1        1     0.998003992
compose known_bend   values 5m    5m       (-5m)    (-5m) 0
compose known_centre values 0.7   1.1      0.7      1.1   0.9
foreach index 0 1 2 3 4
  let known_out = 0.9 + known_gain[$index]*(known_in - 0.9) + known_bend[$index]*(known_in - known_centre[$index])^2
  let faults = 1
  let faults = sweep_faults(known_in, known_out, low, high, step)
  let found = worst_pct(slope_pct(known_in, known_out))
  echo "case $index: faults = $&faults worst = $&found"
end

* one step moved by 3 mV, a sweep that stops at 1 V, an output shorter than
* its input
let uneven = known_in
let uneven[60] = uneven[60] + 3m
compose short start=0.25 stop=1.0 step=10m
let truncated = known_in[0,99]
let faults = sweep_faults(uneven, uneven, low, high, step)
echo "uneven: faults = $&faults"
let faults = sweep_faults(short, short, low, high, step)
echo "short: faults = $&faults"
let faults = sweep_faults(known_in, truncated, low, high, step)
echo "truncated: faults = $&faults"

* the case circuit's sweep of vin, read at out
dc vin 0.25 1.55 10m
let faults = 1
let faults = sweep_faults(v(in), v(out), low, high, step)
let found = worst_pct(slope_pct(v(in), v(out)))
echo "circuit: faults = $&faults worst = $&found"
.endc
.end
