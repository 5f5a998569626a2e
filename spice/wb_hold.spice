* ==============================================================================
* wb_hold.spice: output hold gate with pull to VCM
* ==============================================================================

.subckt wb_hold AVDD VSS IN OUT VCM PULL PULL_N CONNECT CONNECT_N

* ------------------------------------------------------------------------------
* Series gate
* ------------------------------------------------------------------------------
* MSN sits in an isolated p-well (BN) and MSP in its own n-well (BP). Both bodies
* follow IN while connected, which removes the body effect that leaves a plain
* gate nearly off near 0.95 V at ss, 1.71 V and -20 C.
XMSN    IN     CONNECT    OUT    BN    sky130_fd_pr__nfet_01v8 w=50   l=0.15 ad=14.5  as=14.5  pd=100.6  ps=100.6   $ under 200 Ohm with MSP at ss
XMSP    IN     CONNECT_N  OUT    BP    sky130_fd_pr__pfet_01v8 w=150  l=0.15 ad=43.5  as=43.5  pd=300.6  ps=300.6   $ 3x MSN, carries 1.0 to 1.55 V

* ------------------------------------------------------------------------------
* Body switches
* ------------------------------------------------------------------------------
* The ties carry only junction current, so small gates are enough even where
* they are weak. Each tie device shares the well that it ties, so it has no
* body effect. The rail switches sit in the substrate and in an n-well on AVDD,
* so that no junction opens while the bodies follow IN.
XMBNN   BN     CONNECT    IN     BN    sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ leakage only
XMBNP   BN     CONNECT_N  IN     BP    sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ leakage only
XMBPN   BP     CONNECT    IN     BN    sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ leakage only
XMBPP   BP     CONNECT_N  IN     BP    sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ leakage only
XMBNR   BN     CONNECT_N  VSS    VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ leakage only
XMBPR   BP     CONNECT    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ leakage only

* ------------------------------------------------------------------------------
* Pull gate
* ------------------------------------------------------------------------------
XMPN    OUT    PULL       VCM    VSS   sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 5 pF to VCM in tens of ns
XMPP    OUT    PULL_N     VCM    AVDD  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58   $ matches MPN

.ends wb_hold
