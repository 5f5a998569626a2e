* ==============================================================================
* wb_mdoa.spice: multi-differential op-amp with two NMOS pairs
* ==============================================================================

.subckt wb_mdoa AVDD VSS P1 N1 P2 N2 OUT NBIAS PCAS PDN PDN_N CHOPQ CHOPQ_N

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* Each pair sits in its own isolated p-well tied to its tail, so that neither
* the body effect nor the threshold changes with the common mode.
xp1      DP       GP1    TAIL1    TAIL1 sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ 704 um2 for flicker noise and offset
xn1      DN       GN1    TAIL1    TAIL1 sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ matches xp1
xp2      DP       GP2    TAIL2    TAIL2 sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ matches xp1
xn2      DN       GN2    TAIL2    TAIL2 sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ matches xp1

* Each tail is a stack of eight units. The seven lower units degenerate the top
* one, so the tail current follows the tail node less than in a stack of four
* (design notes, section 2). The tail node of pair 1 follows the bridge's
* common mode.
* Each tail is drawn as two parallel strings of half width, a and b, in
* diagonal corners of the input array, so that the two tails share a centroid.
* l=0.9 keeps 20 uA at tt in strings as wide as the wells above them.
xtail1a_1 TAIL1     NBIAS  TAIL1A_1  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ 331 um2 a string, 662 um2 a tail for the gm ratio
xtail1a_2 TAIL1A_1  NBIAS  TAIL1A_2  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1a_3 TAIL1A_2  NBIAS  TAIL1A_3  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1a_4 TAIL1A_3  NBIAS  TAIL1A_4  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1a_5 TAIL1A_4  NBIAS  TAIL1A_5  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1a_6 TAIL1A_5  NBIAS  TAIL1A_6  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1a_7 TAIL1A_6  NBIAS  TAIL1A_7  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1a_8 TAIL1A_7  NBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_1 TAIL1     NBIAS  TAIL1B_1  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_2 TAIL1B_1  NBIAS  TAIL1B_2  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_3 TAIL1B_2  NBIAS  TAIL1B_3  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_4 TAIL1B_3  NBIAS  TAIL1B_4  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_5 TAIL1B_4  NBIAS  TAIL1B_5  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_6 TAIL1B_5  NBIAS  TAIL1B_6  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_7 TAIL1B_6  NBIAS  TAIL1B_7  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight
xtail1b_8 TAIL1B_7  NBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ stack of eight

xtail2a_1 TAIL2     NBIAS  TAIL2A_1  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_2 TAIL2A_1  NBIAS  TAIL2A_2  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_3 TAIL2A_2  NBIAS  TAIL2A_3  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_4 TAIL2A_3  NBIAS  TAIL2A_4  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_5 TAIL2A_4  NBIAS  TAIL2A_5  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_6 TAIL2A_5  NBIAS  TAIL2A_6  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_7 TAIL2A_6  NBIAS  TAIL2A_7  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2a_8 TAIL2A_7  NBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_1 TAIL2     NBIAS  TAIL2B_1  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_2 TAIL2B_1  NBIAS  TAIL2B_2  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_3 TAIL2B_2  NBIAS  TAIL2B_3  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_4 TAIL2B_3  NBIAS  TAIL2B_4  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_5 TAIL2B_4  NBIAS  TAIL2B_5  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_6 TAIL2B_5  NBIAS  TAIL2B_6  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_7 TAIL2B_6  NBIAS  TAIL2B_7  VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1
xtail2b_8 TAIL2B_7  NBIAS  VSS       VSS  sky130_fd_pr__nfet_01v8 w=46   l=0.9 ad=13.34 as=13.34 pd=92.58   ps=92.58    $ matches tail 1

* wide-swing cascoded mirror
xmirror1 DM1      MIRROR AVDD     AVDD sky130_fd_pr__pfet_01v8 w=240  l=5   ad=69.6  as=69.6  pd=480.58  ps=480.58  $ 1200 um2 for offset and mirror noise
xmirror2 DM2      MIRROR AVDD     AVDD sky130_fd_pr__pfet_01v8 w=240  l=5   ad=69.6  as=69.6  pd=480.58  ps=480.58  $ matches xmirror1
xcas1    MIRROR   PCAS   CASCODE1 AVDD sky130_fd_pr__pfet_01v8 w=60   l=1   ad=17.4  as=17.4  pd=120.58  ps=120.58  $ keeps the mirror drains near 0.35 V
xcas2    STAGE1   PCAS   CASCODE2 AVDD sky130_fd_pr__pfet_01v8 w=60   l=1   ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xcas1

* ------------------------------------------------------------------------------
* Choppers
* ------------------------------------------------------------------------------

* CHOPQ is static through a burst. At 1 the gates of each pair are exchanged
* (CH1), the pair drains swap STAGE1 and MIRROR (CH2) and the mirror drains swap
* cascodes (CH3), so the signal keeps its sign while the pair and mirror errors
* change theirs.

* CH1 passes 0.8 to 1.0 V with no current. At ss, 1.71 V and -20 C a gate with
* its bodies on VSS and AVDD is nearly off at 1.0 V, so each switch sits in a
* well tied to the input device's gate that it feeds.
xch1_gp1_p1n    P1   CHOPQ_N  GP1       GP1   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ 1 kOhm at 1.0 V, ss
xch1_gp1_n1n    N1   CHOPQ    GP1       GP1   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gp1_p1p    P1   CHOPQ    GP1       GP1   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ 600 Ohm at 1.0 V, ss, and 380 Ohm with the NMOS
xch1_gp1_n1p    N1   CHOPQ_N  GP1       GP1   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p

xch1_gn1_n1n    N1   CHOPQ_N  GN1       GN1   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gn1_p1n    P1   CHOPQ    GN1       GN1   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gn1_n1p    N1   CHOPQ    GN1       GN1   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p
xch1_gn1_p1p    P1   CHOPQ_N  GN1       GN1   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p

xch1_gp2_p2n    P2   CHOPQ_N  GP2       GP2   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gp2_n2n    N2   CHOPQ    GP2       GP2   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gp2_p2p    P2   CHOPQ    GP2       GP2   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p
xch1_gp2_n2p    N2   CHOPQ_N  GP2       GP2   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p

xch1_gn2_n2n    N2   CHOPQ_N  GN2       GN2   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gn2_p2n    P2   CHOPQ    GN2       GN2   sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6  as=11.6  pd=80.58   ps=80.58   $ matches xch1_gp1_p1n
xch1_gn2_n2p    N2   CHOPQ    GN2       GN2   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p
xch1_gn2_p2p    P2   CHOPQ_N  GN2       GN2   sky130_fd_pr__pfet_01v8 w=60  l=0.15 ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xch1_gp1_p1p

* CH2 carries the pair currents at STAGE1 and MIRROR, near 0.5 to 0.6 V at ss,
* where an NMOS alone conducts
xch2_dp_stage1  DP   CHOPQ_N  STAGE1    VSS   sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ a few mV at 20 uA
xch2_dp_mirror  DP   CHOPQ    MIRROR    VSS   sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ matches xch2_dp_stage1
xch2_dn_mirror  DN   CHOPQ_N  MIRROR    VSS   sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ matches xch2_dp_stage1
xch2_dn_stage1  DN   CHOPQ    STAGE1    VSS   sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ matches xch2_dp_stage1

* CH3 carries the mirror currents near AVDD, where a PMOS alone conducts
xch3_dm1_cas1   DM1  CHOPQ    CASCODE1  AVDD  sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ a few mV at 20 uA
xch3_dm1_cas2   DM1  CHOPQ_N  CASCODE2  AVDD  sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ matches xch3_dm1_cas1
xch3_dm2_cas2   DM2  CHOPQ    CASCODE2  AVDD  sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ matches xch3_dm1_cas1
xch3_dm2_cas1   DM2  CHOPQ_N  CASCODE1  AVDD  sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8   as=5.8   pd=40.58   ps=40.58   $ matches xch3_dm1_cas1

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* The stage gain is gm of the driver into the 33 kOhm of string and pin, so the
* driver runs at about 125 uA in weak inversion.
xheader  HEAD     PDN    AVDD     AVDD sky130_fd_pr__pfet_01v8 w=400  l=0.5 ad=116   as=116   pd=800.58  ps=800.58  $ under 5 mV drop at 150 uA
xdriver  OUT      STAGE1 HEAD     AVDD sky130_fd_pr__pfet_01v8 w=1000 l=1   ad=290   as=290   pd=2000.58 ps=2000.58 $ 2.1 mS, and 1.57 V swing at ff and 1.71 V
xsink    OUT      NBIAS  VSS      VSS  sky130_fd_pr__nfet_01v8 w=156  l=4   ad=45.24 as=45.24 pd=312.58  ps=312.58  $ 125 uA, l=4 for 200 kOhm output resistance

* power-down pull-up of the driver gate
xpullup  STAGE1   PDN_N  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58    ps=2.58    $ moves only gate charge

* Miller compensation
xzero    ZERO     STAGE1 VSS      sky130_fd_pr__res_high_po w=1.41 l=28    $ about 6 kOhm, zero near the unity-gain frequency
xcomp1   ZERO     OUT             sky130_fd_pr__cap_mim_m3_1 w=27 l=27     $ four of 1.5 pF for 7 MHz unity gain
xcomp2   ZERO     OUT             sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp3   ZERO     OUT             sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp4   ZERO     OUT             sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends wb_mdoa
