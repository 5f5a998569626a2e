* ==============================================================================
* wb_settling.ctl: last exit of a signal from its settling band
* ==============================================================================

* Lines of a .control block, included after the transient. The deck sets the
* shell variable settle_signal and the vectors settle_from, settle_to,
* settle_base and settle_fraction, and reads final, hi, lo and tsettle.

* ngspice cuts a window that ends after the run and gives zero for one that
* starts after it, so the window is checked first.
let run_end = time[length(time) - 1]
if settle_from >= settle_to | settle_to > 1.001*run_end
  echo "error: final window of $settle_signal is empty or ends after the run"
  quit 1
end

* final value over the window
let final = 1e30
meas tran final avg $settle_signal from=$&settle_from to=$&settle_to
if final = 1e30
  echo "error: final value of $settle_signal not measured"
  quit 1
end

* band of a fraction of the step from settle_base
let band = settle_fraction*abs(final - settle_base)
let hi = final + band
let lo = final - band

* last crossing of either edge
let tup = -1
let tdn = -1
meas tran tup when $settle_signal=$&hi cross=last
meas tran tdn when $settle_signal=$&lo cross=last
if tup < 0 & tdn < 0
  echo "error: $settle_signal never crossed its settling band"
  quit 1
end
let tsettle = tup
if tdn > tup
  let tsettle = tdn
end

* A crossing inside the window means that the run ended before the signal
* settled, so its final value is not known.
if tsettle > settle_from
  echo "error: $settle_signal is still leaving its band after $&settle_from s"
  quit 1
end
