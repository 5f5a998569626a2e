* ==============================================================================
* wb_fixture.spice: bridge, pin load and stimulus shared by benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Strain-gauge bridge
* ------------------------------------------------------------------------------

* four 1 kOhm arms; vd = (TOP - BOT) * d
.subckt wb_bridge TOP BOT INP INN d=0
rtop_p TOP INP {1k*(1-d)}
rbot_p INP BOT {1k*(1+d)}
rtop_n TOP INN {1k*(1+d)}
rbot_n INN BOT {1k*(1-d)}
.ends wb_bridge

* ------------------------------------------------------------------------------
* Pin load
* ------------------------------------------------------------------------------

.subckt wb_load OUT MID
cload OUT MID 5p
rload OUT MID 100k
.ends wb_load

* ------------------------------------------------------------------------------
* Static controls, pin released
* ------------------------------------------------------------------------------

* stands in for the sequencer in benches without it; g100 selects the range
.subckt wb_controls DVDD VSS EN PULL PULL_N CONNECT CONNECT_N G100 G100_N CHOPQ CHOPQ_N
+ g100=0 chop=0
ren        DVDD EN 1k
rpull      PULL VSS 1k
rpull_n    DVDD PULL_N 1k
rconnect   DVDD CONNECT 1k
rconnect_n CONNECT_N VSS 1k
vg100      G100   VSS {g100*dvdd}
vg100_n    G100_N VSS {(1-g100)*dvdd}
xchop      DVDD VSS CHOPQ CHOPQ_N wb_chop chop={chop}
.ends wb_controls

* ------------------------------------------------------------------------------
* Static chopper polarity
* ------------------------------------------------------------------------------

* stands in for the sequencer's latch; chop=1 exchanges both input stages
.subckt wb_chop DVDD VSS CHOPQ CHOPQ_N chop=0
echopq   CHOPQ_X   VSS DVDD VSS {chop}
echopq_n CHOPQ_N_X VSS DVDD VSS {1-chop}
rchopq   CHOPQ_X   CHOPQ   1k
rchopq_n CHOPQ_N_X CHOPQ_N 1k
.ends wb_chop

* ------------------------------------------------------------------------------
* Host logic input
* ------------------------------------------------------------------------------

* One kit inverter on DVDD stands for the host's input on READY. signoff takes
* kit cells from the kit and drops the copies in decks, so this cell is defined
* once, beside the sequencer's cells.
.subckt wb_host_input A DVDD VSS
xinv A VSS VSS DVDD DVDD Y sky130_fd_sc_hd__inv_1
.ends wb_host_input
