wetbridge wake-up from EN, gain 10, +5 mV
* ==============================================================================
* wakeup_g10.sp: EN to settled output at gain 10
* ==============================================================================

.param g100  = 0
.param chop  = 0
* the run ends about 6.5 us after READY (near 9.5 us), so that the final
* value of OUT is taken from 2.5 us after READY on
.param tstop = 16u

.include $ROOT/benches/wb_wakeup.spice
.end
