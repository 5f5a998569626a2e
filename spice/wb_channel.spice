* ==============================================================================
* wb_channel.spice: mutually compensated instrumentation channel
* ==============================================================================

.subckt wb_channel AVDD VSS INP INN VCM OUT EN BIASOK
+ PULL PULL_N CONNECT CONNECT_N G100 G100_N CHOPQ CHOPQ_N

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

xbias AVDD VSS EN NBIAS PCAS PDN BIASOK wb_bias

* ------------------------------------------------------------------------------
* Op-amps
* ------------------------------------------------------------------------------

* XA drives the pin, XB closes the loop through YB
xa AVDD VSS INP INN VCM YB YA NBIAS PCAS PDN EN CHOPQ CHOPQ_N wb_mdoa
xb AVDD VSS INN INP FB  YB YB NBIAS PCAS PDN EN CHOPQ CHOPQ_N wb_mdoa

* ------------------------------------------------------------------------------
* Gain network and hold
* ------------------------------------------------------------------------------

xfeedback AVDD VSS YA VCM FB G100 G100_N wb_feedback
xhold     AVDD VSS YA OUT VCM PULL PULL_N CONNECT CONNECT_N wb_hold

* ------------------------------------------------------------------------------
* Estimated wire capacitance
* ------------------------------------------------------------------------------

* routes between the two op-amps and the string
cwire_ya    YA    VSS 0.15p
cwire_yb    YB    VSS 0.15p
cwire_fb    FB    VSS 0.05p
cwire_nbias NBIAS VSS 0.10p
cwire_pcas  PCAS  VSS 0.10p

.ends wb_channel
