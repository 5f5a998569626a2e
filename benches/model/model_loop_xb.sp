wetbridge model parameters: op-amp loop gain loaded as XB
* ==============================================================================
* model_loop_xb.sp: follower loop gain, YB's load
* ==============================================================================

.include $ROOT/benches/model/model_loop.spice

* second pair of XA; XA follows mid on its first pair, so that both its pairs
* sit at the operating point of the channel
xother  avdd 0 mid other mid out other nbias pcas pdn en chopq chopq_n wb_mdoa
xstring avdd 0 other vcm fb_other g100 g100_n wb_feedback
cwire_yb_extra out 0 0.15p
.end
