* ==============================================================================
* wb_mdoa.spice: multi-differential op-amp with two NMOS pairs
* ==============================================================================

.subckt wb_mdoa AVDD VSS P1 N1 P2 N2 OUT NBIAS PCAS PDN PDN_N

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* input pairs
xp1      STAGE1   P1     TAIL1    VSS  sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ 704 um2 for flicker noise and offset
xn1      MIRROR   N1     TAIL1    VSS  sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ matches xp1
xp2      STAGE1   P2     TAIL2    VSS  sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ matches xp1
xn2      MIRROR   N2     TAIL2    VSS  sky130_fd_pr__nfet_01v8 w=88   l=8   ad=25.52 as=25.52 pd=176.58  ps=176.58  $ matches xp1

* Each tail is a stack of four NBIAS units widened 18 times, which conducts
* about 21 uA at tt. One l=8 device of the same area conducts half as much
* again and follows NBIAS less closely over the corners.
xtail1_1 TAIL1    NBIAS  TAIL1_1  VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ 576 um2 a tail for the gm ratio
xtail1_2 TAIL1_1  NBIAS  TAIL1_2  VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ stack of four
xtail1_3 TAIL1_2  NBIAS  TAIL1_3  VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ stack of four
xtail1_4 TAIL1_3  NBIAS  VSS      VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ stack of four
xtail2_1 TAIL2    NBIAS  TAIL2_1  VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ matches tail 1
xtail2_2 TAIL2_1  NBIAS  TAIL2_2  VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ matches tail 1
xtail2_3 TAIL2_2  NBIAS  TAIL2_3  VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ matches tail 1
xtail2_4 TAIL2_3  NBIAS  VSS      VSS  sky130_fd_pr__nfet_01v8 w=72   l=2   ad=20.88 as=20.88 pd=144.58  ps=144.58  $ matches tail 1

* wide-swing cascoded mirror
xmirror1 CASCODE1 MIRROR AVDD     AVDD sky130_fd_pr__pfet_01v8 w=240  l=5   ad=69.6  as=69.6  pd=480.58  ps=480.58  $ 1200 um2 for offset and mirror noise
xmirror2 CASCODE2 MIRROR AVDD     AVDD sky130_fd_pr__pfet_01v8 w=240  l=5   ad=69.6  as=69.6  pd=480.58  ps=480.58  $ matches xmirror1
xcas1    MIRROR   PCAS   CASCODE1 AVDD sky130_fd_pr__pfet_01v8 w=60   l=1   ad=17.4  as=17.4  pd=120.58  ps=120.58  $ keeps the mirror drains near 0.35 V
xcas2    STAGE1   PCAS   CASCODE2 AVDD sky130_fd_pr__pfet_01v8 w=60   l=1   ad=17.4  as=17.4  pd=120.58  ps=120.58  $ matches xcas1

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
