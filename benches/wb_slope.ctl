* ==============================================================================
* wb_slope.ctl: incremental slope error of a DC sweep
* ==============================================================================

* Lines of a .control block, included before the sweep is judged. They define
* functions only. ngspice reads > and < in a let or define line as a
* redirection, so comparisons there are written gt, ge, lt and ne.

* slope minus one between neighbouring points, in percent
define slope_pct(x, y) 100*((y[1,length(y)-1] - y[0,length(y)-2])/(x[1,length(x)-1] - x[0,length(x)-2]) - 1)

* value of largest magnitude, with its sign
define worst_pct(err) vecmax(err)*(vecmax(err) ge -vecmin(err)) + vecmin(err)*(vecmax(err) lt -vecmin(err))

* A sweep is used only with as many outputs as inputs, from low to high in
* equal steps. Set faults to 1 first, so that a missing vector leaves it there.
define sweep_faults(x, y, low, high, step) (length(y) ne length(x)) + (length(x) lt 3) + (abs(x[0] - low) gt step/100) + (abs(x[length(x)-1] - high) gt step/100) + (vecmax(abs(x[1,length(x)-1] - x[0,length(x)-2] - step)) gt step/100)
