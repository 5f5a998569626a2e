wetbridge wake-up trace for the datasheet, gain 100, +5 mV
* ==============================================================================
* wakeup_trace.sp: EN, OUT and READY from EN at gain 100
* ==============================================================================

.param g100  = 1
.param tstop = 37u
.param chop  = 0

* the shared body saves only its own vectors, so EN is added before its run
.control
save v(en)
.endc

.include $ROOT/benches/wb_wakeup.spice

.control
set wr_singlescale
set wr_vecnames
wrdata wakeup_trace.txt v(en) v(out) v(ready)
.endc
.end
