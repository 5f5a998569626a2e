* ==============================================================================
* wetbridge.spice: bridge amplifier top level
* ==============================================================================

.subckt wetbridge AVDD DVDD VSS INP INN VCM OUT EN GAIN CHOP CLK READY

xchannel AVDD VSS INP INN VCM OUT EN BIASOK
+ PULL PULL_N CONNECT CONNECT_N G100 G100_N CHOPQ CHOPQ_N wb_channel

xsequencer CLK EN GAIN CHOP BIASOK PULL PULL_N CONNECT CONNECT_N G100 G100_N
+ CHOPQ CHOPQ_N READY DVDD VSS wb_sequencer

* control routes from the sequencer to the channel
cwire_pull      PULL      VSS 0.02p
cwire_pull_n    PULL_N    VSS 0.02p
cwire_connect   CONNECT   VSS 0.02p
cwire_connect_n CONNECT_N VSS 0.02p
cwire_g100      G100      VSS 0.02p
cwire_g100_n    G100_N    VSS 0.02p
cwire_chopq     CHOPQ     VSS 0.02p
cwire_chopq_n   CHOPQ_N   VSS 0.02p

.ends wetbridge
