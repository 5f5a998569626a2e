* ==============================================================================
* wb_mdoa.spice: multi-differential op-amp with two NMOS pairs
* ==============================================================================

* ------------------------------------------------------------------------------
* Sink legs
* ------------------------------------------------------------------------------

* Every sink is built from the NBIAS unit (w=4 l=2), so it tracks the reference
* diode. A series stack conducts about 12 % less than its ideal ratio, which the
* leg counts below absorb.

* tail leg, four units in series
.subckt wb_mdoa_tail_leg TOP BOTTOM GATE VSS
xunit1 TOP    GATE node1  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2 node1  GATE node2  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3 node2  GATE node3  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit4 node3  GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wb_mdoa_tail_leg

* output sink leg, two units in series
.subckt wb_mdoa_sink_leg TOP BOTTOM GATE VSS
xunit1 TOP    GATE node1  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2 node1  GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wb_mdoa_sink_leg

* 20 uA tail, 18 legs of four units (576 um2) for the gm ratio of the two pairs
.subckt wb_mdoa_tail TOP VSS GATE
xleg1  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg2  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg3  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg4  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg5  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg6  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg7  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg8  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg9  TOP VSS GATE VSS wb_mdoa_tail_leg
xleg10 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg11 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg12 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg13 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg14 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg15 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg16 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg17 TOP VSS GATE VSS wb_mdoa_tail_leg
xleg18 TOP VSS GATE VSS wb_mdoa_tail_leg
.ends wb_mdoa_tail

* ------------------------------------------------------------------------------
* Op-amp
* ------------------------------------------------------------------------------

.subckt wb_mdoa AVDD VSS P1 N1 P2 N2 OUT NBIAS PCAS PDN PDN_N

* input pairs, 704 um2 each for flicker noise and offset
xp1 STAGE1 P1 TAIL1 VSS sky130_fd_pr__nfet_01v8 w=88 l=8 ad=25.52 as=25.52 pd=176.58 ps=176.58
xn1 MIRROR N1 TAIL1 VSS sky130_fd_pr__nfet_01v8 w=88 l=8 ad=25.52 as=25.52 pd=176.58 ps=176.58
xp2 STAGE1 P2 TAIL2 VSS sky130_fd_pr__nfet_01v8 w=88 l=8 ad=25.52 as=25.52 pd=176.58 ps=176.58
xn2 MIRROR N2 TAIL2 VSS sky130_fd_pr__nfet_01v8 w=88 l=8 ad=25.52 as=25.52 pd=176.58 ps=176.58

* tails, equal so that both pairs have the same gm
xtail1 TAIL1 VSS NBIAS wb_mdoa_tail
xtail2 TAIL2 VSS NBIAS wb_mdoa_tail

* wide-swing cascoded mirror, 1200 um2 each for offset and mirror noise
xmirror1 CASCODE1 MIRROR AVDD     AVDD sky130_fd_pr__pfet_01v8 w=240 l=5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmirror2 CASCODE2 MIRROR AVDD     AVDD sky130_fd_pr__pfet_01v8 w=240 l=5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xcas1    MIRROR   PCAS   CASCODE1 AVDD sky130_fd_pr__pfet_01v8 w=60  l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas2    STAGE1   PCAS   CASCODE2 AVDD sky130_fd_pr__pfet_01v8 w=60  l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* second stage with header, wide for swing to 1.6 V into 33 kOhm
xheader HEAD PDN    AVDD AVDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58   as=58   pd=400.58 ps=400.58
xdriver OUT  STAGE1 HEAD AVDD sky130_fd_pr__pfet_01v8 w=240 l=1.2 ad=69.6 as=69.6 pd=480.58 ps=480.58

* 40 uA sink, 17 legs of two units for output resistance
xsink1  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink2  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink3  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink4  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink5  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink6  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink7  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink8  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink9  OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink10 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink11 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink12 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink13 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink14 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink15 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink16 OUT VSS NBIAS VSS wb_mdoa_sink_leg
xsink17 OUT VSS NBIAS VSS wb_mdoa_sink_leg

* power-down pull-up of the driver gate
xpullup STAGE1 PDN_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation, about 6 kOhm and 6 pF
xzero ZERO STAGE1 VSS sky130_fd_pr__res_high_po w=1.41 l=28
xcomp1 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp2 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp3 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcomp4 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* ------------------------------------------------------------------------------
* Estimated wire capacitance
* ------------------------------------------------------------------------------

* ZERO also carries the bottom plate of the MIM capacitors
cwire_stage1 STAGE1 VSS 30f
cwire_mirror MIRROR VSS 40f
cwire_tail1  TAIL1  VSS 30f
cwire_tail2  TAIL2  VSS 30f
cwire_zero   ZERO   VSS 70f
cwire_out    OUT    VSS 50f

.ends wb_mdoa
