* ==============================================================================
* wb_bias.spice: beta-multiplier reference, start-up, bias outputs
* ==============================================================================

.subckt wb_bias AVDD VSS EN NBIAS PCAS PDN BIASOK

* ------------------------------------------------------------------------------
* Enable inverter and rail switches
* ------------------------------------------------------------------------------
* Both halves of the inverter are stacked, so that its off side holds two devices.
XMIP1   IP     EN     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives MDOA switch gates
XMIP2   PDN    EN     IP     AVDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2x for PMOS mobility
XMIN1   PDN    EN     IN     VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pulls PDN low in 5 ns
XMIN2   IN     EN     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stack partner

* NMOS source rail VL, off while EN is low
XMFOOT  VL     EN     VSS    VSS   sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ under 5 mV at 25 uA

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* M1 has 4 and M2 has 32 unit fingers (w=8 l=1, moderate inversion at 1.25 uA).
XM1_0   NG     NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ K = 8 against M2
XM1_1   NG     NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM1_2   NG     NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM1_3   NG     NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_0   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_1   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_2   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_3   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_4   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_5   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_6   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_7   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_8   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_9   PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_10  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_11  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_12  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_13  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_14  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_15  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_16  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_17  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_18  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_19  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_20  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_21  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_22  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_23  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_24  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_25  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_26  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_27  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_28  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_29  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_30  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM2_31  PG     NG     SR     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XRREF   SR     VL     VSS    sky130_fd_pr__res_high_po w=1.41 l=60   $ sets 5 uA from n Vt ln 8

XM3     NG     PG     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ VSG 1.2 V, PG 0.45 V at ss
XM4     PG     PG     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ matches M3

* ------------------------------------------------------------------------------
* NBIAS and PCAS outputs
* ------------------------------------------------------------------------------
XM5     NS     PG     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 5 uA copy
XMNSW   NBIAS  PDN    NS     AVDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drain side, keeps M5 matched
XMNB    NBIAS  NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ MDOA unit sink, w=4 l=2

XM6_0   PCAS   NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 5 uA copy of M1
XM6_1   PCAS   NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM6_2   PCAS   NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM6_3   PCAS   NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
* PCAS diode; a narrower one needs about 1.7 V for 5 uA at ss and pushes M6
* into triode.
XMPC    PCAS   PCAS   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ cascodes of the MDOA mirror near the edge of saturation

* ------------------------------------------------------------------------------
* Current detector, BIASOK and start-up
* ------------------------------------------------------------------------------
* MA is degenerated by four reference resistors and MC is not, so MC overtakes
* MA near two thirds of the final current, whatever the process.
XMA_0   PB     NG     SA     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 4 fingers against 4 R
XMA_1   PB     NG     SA     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMA_2   PB     NG     SA     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XMA_3   PB     NG     SA     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XRA0    SA     SA1    VSS    sky130_fd_pr__res_high_po w=1.41 l=60   $ same unit as RREF
XRA1    SA1    SA2    VSS    sky130_fd_pr__res_high_po w=1.41 l=60
XRA2    SA2    SA3    VSS    sky130_fd_pr__res_high_po w=1.41 l=60
XRA3    SA3    VL     VSS    sky130_fd_pr__res_high_po w=1.41 l=60
XMPB    PB     PB     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1 uA, VSG 1.1 V
XMB     X      PB     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matches MPB
XMC     X      NG     VL     VSS   sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ one finger, a quarter of M1

* X is high while the current is low and turns MST on, which pulls PG down.
XMST    PG     X      STS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ l=2 limits the kick
XMSTSW  STS    EN     VL     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ second off device
* X is coupled to AVDD so that a supply ramp with EN high starts the kick.
XCX    AVDD   X      sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ 130 fF against X

XMO     BIASOK X      VSS    VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ outruns ML by 20x
XML     OS     PG     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1.25 uA, a quarter of M4
XMOSW   BIASOK PDN    OS     AVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second off device

* ------------------------------------------------------------------------------
* Power-down pulls
* ------------------------------------------------------------------------------
XMPUPG  PG     EN     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pulls only gate charge
XMPUPB  PB     EN     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pulls only gate charge
XMPUX   X      EN     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ arms the kick
XMPUPC  PCAS   EN     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ MDOA cascode gates
XMPDNG  NG     PDN    VL     VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pulls only gate charge
XMPDNB  NBIAS  PDN    VSS    VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ several pF of MDOA gates
XMPDOK  BIASOK PDN    VSS    VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic input only

.ends wb_bias
