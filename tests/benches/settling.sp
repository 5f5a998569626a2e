wb_settling.ctl and wb_overshoot.ctl on one PWL case
* ==============================================================================
* settling.sp: last-exit settling and overshoot of a PWL signal
* ==============================================================================

.include case.spice

.control
set num_threads=1
tran 10n $&stop 0 10n

set settle_signal = "v(signal)"
let settle_from = 8u
let settle_to = 10u
let settle_base = base
let settle_fraction = 0.01
.include $ROOT/benches/wb_settling.ctl
echo "tsettle = $&tsettle"
echo "hi = $&hi"
echo "lo = $&lo"

let overshoot_from = peak_from
.include $ROOT/benches/wb_overshoot.ctl
echo "peak = $&peak"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
