wetbridge wake-up from EN, gain 100, +5 mV
* ==============================================================================
* wakeup.sp: EN to settled output at gain 100
* ==============================================================================

.param g100  = 1
.param chop  = 0
* the run ends about 6.5 us after READY (near 30.5 us), so that the final
* value of OUT is taken from 2.5 us after READY on
.param tstop = 37u

.include $ROOT/benches/wb_wakeup.spice
.end
