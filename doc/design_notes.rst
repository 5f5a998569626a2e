=====================
wetbridge design notes
=====================

1 Design failures
=================

Each failure met while the first-cut blocks were designed is listed with its
cause and fix. Figures come from block decks run with ngspice 45 on the kit's
combined models, or from ``signoff sim`` on the named bench.

1.1 Op-amp
----------

- First cut had 79 dB of open-loop gain. Both input drains sit on the
  first-stage output at only 0.3 to 0.45 V of VDS, so their output resistance
  is low, and a single w=32 l=2 sink and an l=0.5 driver lowered it further.
  Fixed with input devices of l=8, a driver of l=1.2 and the sink as stacked
  legs (90.7 to 92 dB unloaded).
- The output sink carried 9.5 uA instead of 40 uA. The leg count was worked out
  for the wrong ratio (n legs of k units in series give W/L = 2n/k). Fixed with
  17 legs of two units.
- Phase margin of 38 to 50 deg at ff. The driver gm is lowest at ff and 85 C,
  and an Rz of about 1.4 kOhm did not cancel the second pole. Fixed with Rz of
  about 6 kOhm and Cc of four 27 um by 27 um MIM capacitors (61 deg at ff).
- A driver widened to w=400 lost phase margin through the added capacitance on
  the first-stage output. Reverted to w=240.
- With its real load (string and pin, about 33 kOhm) XA gave only about
  70 dB, so the channel gain error at gain 100 was about 50/A: -1.61 % at tt,
  -1.94 % at ss and -1.39 % at ff (``gain`` bench), and the swing rows missed
  because the incremental gain sat just above 98 at mid-scale. The first stage
  stays near 44 dB (gm/gds about 330 at 0.45 V of VDS for every input length
  from 4 to 16 um), and the PMOS driver's gm/Id stops near 16 to 17 for every
  size tried, so the gain was taken in the second stage with more current: a
  w=1000 l=1 driver at about 125 uA with an l=4 sink. The loaded gain is now
  78.7, 77.5 and 79.7 dB at tt, ss and ff, and the cell draws about 169 uA at
  tt.
- Swing at ff and 1.71 V first reached only 1.5455 V with a w=720 driver and a
  w=200 header, because the hot driver runs in weak inversion with about
  0.15 V across it. A w=1000 driver and a w=400 header give 1.571 V.
- A single l=8 tail of the stack's area conducts about 1.5 times the stack of
  four l=2 units and follows NBIAS less closely, so each tail is four w=72 l=2
  devices in series (576 um2), which conducts about 21 uA at tt. The first cut
  built the same stack from 72 small units, which made the whole-IP transients
  slow.
- The gain rested on the bridge's common mode. With the bridge excited from
  AVDD its common mode is AVDD/2 (0.855 V at 1.71 V) while VCM stays at
  0.9 V, and the gain error at ss moved from -0.14 % to -0.62 % at gain 10
  and from -0.59 % to -1.06 % at gain 100. The cause was split on copies of
  the gain bench at ss, with the op-amp changed in scratch netlists that were
  not committed: with both tails replaced by fixed 17.2 uA sources the shift
  at gain 10 fell to -0.11 %, with the input bodies tied to their sources it
  fell to -0.24 %, and with both it vanished (+0.01 %). The tails, whose
  current fell by 0.5 % when the tail node of pair 1 dropped by 35 mV, were
  the larger cause and the body effect the smaller. See section 2 for the
  repair.

1.2 Reference
-------------

- A shared PMOS power-down rail floated with every pull-up on it and left paths
  with a single off device. Fixed with an NMOS source rail on EN, pull-ups
  straight to AVDD, drain-side switches on the NBIAS and BIASOK feeds and a
  second off device under the kick device.
- On a supply ramp with EN high the reference started 4 us after AVDD reached
  90 % at ss, and BIASOK rose with no current, because a PMOS gate lagged the
  ramp. A 128 fF capacitor from AVDD to the kick node fixes both.
- A PMOS mirror of w=4 l=4 needed 1.4 V of gate-source voltage at tt and left
  too little headroom at ss. Changed to w=8 l=2.
- A PCAS diode of w=1 l=4 needs about 1.7 V for 5 uA at ss, which pushes the
  5 uA copy that feeds it into triode and leaves PCAS near 0.1 V. Changed to
  w=2 l=4 to suit the op-amp cascodes.

1.3 Gain network and hold
-------------------------

- Range gates of W/L 133 gave 10 kOhm at ss with FB at 0.95 V, so the tap pole
  fell below 2.4 MHz. Widened to 100/0.15.
- A series gate of 20/60 um gave 482 Ohm at ss near 0.95 V even with switched
  bodies. Widened to 50/150.
- Body ties of NMOS alone turn off above about 1.1 V and would leave the
  p-well floating. The ties are now full transmission gates inside the wells
  they tie.
- ngspice rejects an inline ``*`` comment, so the reasons beside devices are
  written after ``$``.

1.4 Sequencer
-------------

- In ngspice the kit flip-flops toggled on both clock edges or raced through
  with default tolerances, and with ``reltol=1e-4`` alone PULL still pulsed on
  a falling edge. The gate-level Icarus run of the same netlist passes, so this
  is time-step control on the kit cells. Fixed with ``reltol=1e-4 trtol=1``
  in ``[spice] options`` for every bench.
- The Icarus smoke test saw unknown outputs, because the asynchronous reset
  edge at time zero was lost in the race between processes. The test now holds
  EN and BIASOK unknown and drives them low 1 ns later.
- ``$isunknown`` returned 1 on known values in Icarus 13, so the test checks
  the reduction XOR against ``1'bx`` instead.
- Yosys lists only connected pins, so the unused LO pin of the tie cell read as
  a pin with no net. The generator takes pin directions from the cell
  definitions and gives an unused output an open node of its own.

1.5 Benches
-----------

- A vector made by ``let`` after an analysis lives in that analysis' plot and
  is gone after the next one, so the first gain and offset decks compared a
  missing vector. Results are now declared before the first analysis, which
  puts them in the constant plot.
- ``reset`` restores the corner temperature, so the first drift deck measured
  both offsets at the corner temperature and printed a drift of exactly 0.
  The temperature is now set after each ``reset``.
- ``meas`` does not work on a noise analysis. The noise deck runs one point at
  1 kHz and reads ``inoise_spectrum`` directly.
- The whole-IP start-up transient on a supply ramp took 14 minutes at tt with
  two extra references and four op-amps beside it. The supply ramp with the
  whole IP moved to the ``ready`` bench, and ``startup`` keeps the two
  references alone.

- The first measurement of YA's settling for the counts took YA against its
  value at the end of the run, after the pin was connected, and then against
  its value in the last microsecond before CONNECT. The pin load moves YA by
  more than its 0.1 % band once released, and the pull gate couples a step
  into YA as it opens one cycle before CONNECT, so both read the settling as
  the window's start. YA is now taken against its value in the last
  microsecond before PULL falls.
- That reference still moves with PULL, because YA keeps creeping toward
  its final value behind the hold. With the counts of that time (PULL on
  cycle 17 at gain 100) YA read 17.01 us at ss and 85 C, and with the
  margin raised to 2.0 in a scratch build of the sequencer (PULL on cycle
  29) it read 19.48 us (``signoff sim sweeps/crossings.toml wakeup
  wakeup_g10 --corner ss,ss_hot,sf_hot_low,fs_cold_low,ff_hot_low
  --samples 0`` on that build), and with the final counts 18.81 us
  (``make crossings``). At gain 10 the order is the other way: 4.89 us with
  PULL late, 5.04 us with the final counts. The counts now take the larger
  of the two at each gain, as the RTL states beside the formula.
- The first CI run of the channel on the extracted op-amp took 1848 s for
  its rows alone, over the 30 minute budget of CI. The whole-IP
  transients use KLU, which cut a wake-up run at tt from 270 s to 221 s of
  CPU with the same figures (``.noise`` is left on the default solver,
  which KLU breaks), and every whole-IP run now ends about 6.5 us after
  READY instead of 15 to 19 us after it.
- With the extracted op-amp the swing sweep from -10 mV took 447 s at ss,
  and one from -8 mV took 470 s: a sweep that starts at -8 mV or beyond
  finds an operating point from which every later point needs gmin stepping
  (about 1.5 s a point). The sweep now runs from -7.8 mV to +7.8 mV, beyond
  both edges at every corner run so far, and fails if the gain still holds
  at either end. It still needs gmin stepping at every point in the
  compatibility mode (hsa) in which signoff runs ngspice: the same deck run
  by plain ngspice with no compatibility mode needed it at two points and
  took 8 s at ff, against 450 to 550 s under signoff, with the same
  figures.
- The first ``make crossings`` ran the channel's benches, whose run exits
  non-zero when a row misses at a crossing, and make stopped there before
  the follower ran at the crossings. The target now runs both and writes
  the table whatever the first gives, and fails at the end.
- The ``ready`` bench ran its five cases in one deck, which took 5780 s of
  CPU on one core and set the length of CI. Each case is now one run,
  chosen by the parameter ``ready_case`` through the row's ``at`` list, so
  the five run side by side.

1.6 Layout
----------

- Magic's latch-up rule LU.3 flagged the middle of the output driver, which
  lay more than 15 um from every n-tap with the header between it and the
  ring. An n-tap strip now stands between driver and header.
- A first-metal notch between the dummies' gate bars and the TAIL strips,
  beside the wide leg to the tail string, broke met1.2 and met1.3a. The comb
  now covers the bars, and the wide leg starts 0.3 um inside the comb.
- pFET poly contacts 0.19 um from the diffusion broke licon.9 with psdm.5a,
  which ask 0.235 um for a pFET. The gate heads of pFETs are now longer.
- The first LVS found 41 nfets against 37 and two extra nets, because each
  well fed only its own tail string and the bottom wells' tails reached no
  other well. Straps now join each tail across its diagonal.
- Tail strings widened to 50 um for 100 um of tail width reached the n-tap
  pad of the deep n-well between the wells, and LVS found TAIL1 and TAIL2 on
  AVDD. The strings are 46 um wide with gates of l=0.9, which keeps 20 uA at
  tt in the room that the wells leave.
- The matching check of the built GDS found the diagonal tail straps unequal:
  0.60 um against 0.55 um on met2 and risers 0.8 um apart in length on met3.
  Both bottom runs are now 0.55 um wide, and each top jog sits at the height
  of its own bottom run, which makes the risers equal.


1.7 Real-number model
---------------------

- The first model took each op-amp's integrator from the follower's crossing
  frequency and phase margin, gave both op-amps one wake-up time and one slew
  rate, and drove YA from an ideal source. Against the transistor wake-up
  (``signoff sim signoff/wetbridge.toml model --corner tt``) its error was
  -10.9 % on YA and on OUT at gain 100 and -11.1 % on YA at gain 10. The
  crossing and margin of a two-pole fit give a low-frequency gain-bandwidth
  of 5.0 MHz where the op-amp shows 4.3 MHz at 100 kHz, which the gain-100
  loop runs at. The pin's current through XA's output resistance (836 Ohm at
  tt) leaves YA about 2 mV low after CONNECT, and the outer loop takes about
  2.6 us to remove it, which the ideal source left out. Fixed with the
  gain-bandwidth read at 100 kHz and an output-resistance block deck
  (``model_output.sp``): +0.1 % on YA and +0.5 % on OUT at gain 100 and tt.
- The same bench at ff (``--corner ss,ff``) then gave -26.1 % on YA at gain
  10. XB, loaded by the second pairs of both op-amps, leaves the low rail
  0.28 us after XA, so YA overshoots by 0.74 V before it settles. Fixed with
  a wake-up deck that runs one follower loaded as XA and one loaded as XB,
  and a wake-up time, start level and slew rates for each op-amp. The errors
  then lay within -6.0 to +3.5 % at tt, ss and ff (the block decks run again
  in a scratch folder against the transistor times of the runs above).

1.8 Sequencer logic and flow
----------------------------

- ``force`` on the model's BIASOK net is refused by Icarus 13, because the
  net is a variable driven by a port. The self-checking testbench forces the
  sequencer's BIASOK input instead.
- The flow's finish report gives only the worst path over both corners, and
  ``report_worst_slack -corner`` stops this OpenROAD with STA-0562, because
  its timer names corners as scenes. Fixed with a hook after the final report
  (``flow/corner_slack.tcl``) that writes ``report_checks -scenes CORNER
  -format slack_only`` for setup and hold at each corner to
  ``6_corner_slack.rpt``. ``scripts/flow_figures.py`` reads that report and
  fails unless its worst slack matches the flow's own metric within 1 ps.
- The self-checking testbench compared READY with OUT and not CONNECT with
  YA. A gain-100 CONNECT count cut from 22 to 8 passed it in a scratch copy,
  because the model's YA still settles before READY. The testbench now also
  checks in every wake-up and restart that the model's YA is within 0.1 % of
  its held value before CONNECT rises. With the same cut in a scratch copy
  (``make sequencer-bench``) that check failed in all six gain-100 wake-ups
  and restarts, while the READY check failed in four of them; the -5 mV
  wake-up and the range change from 10 to 100 failed on YA alone.

1.9 Datasheet curves
--------------------

- ``signoff sim sweeps/datasheet.toml ... --samples 26`` ran 26 mismatch
  samples of every bench in the list, the wake-up trace too, although
  ``signoff sim --help`` says that the option applies to the rows that have
  samples and no row of the wake-up trace has any. Seventeen wake-up
  transients (about 40 CPU-minutes) had run when it was stopped. Fixed in
  ``make datasheet`` by leaving the option out and setting the sample count
  of the CMRR curve in a stretch row of ``sweeps/datasheet.toml``; since one
  sample cannot be run alone, samples 1 to 26 run and the plot takes the
  last.

1.10 Gain network, hold and reference drawn
-------------------------------------------

- The string's units are drawn by Magic's generator one cell at a time. Side
  by side at the generator's own 6.21 um pitch, the rpm and psdm implants of
  neighbouring cells left gaps of 0.08 um, which failed DRC. The layout script
  now draws each row's implants as one shape, as the generator does for an
  array.
- Every link of the string runs in the channel between two rows, so the string
  must end in the channel where it starts. TOP therefore leaves unit 50 from
  the inside of the array on third metal. Four links (units 7 to 8, 8 to 9, 28
  to 29 and 49 to 50) could not be drawn as neighbours and run on second-metal
  jumpers of about 3.1 to 3.7 Ohm each, against about 0.08 Ohm for the others.
  None of them is in series with unit 1 alone.
- The hold's slope bench first ran at the channel's reltol of 1e-4. The
  difference of two points 10 mV apart then carried about 0.02 % of numerical
  noise, a tenth of the figure. The deck sets reltol to 1e-7 and vntol to
  1e-10, and tighter settings gave the same answer.
- At l=0.15 Magic's transistor generator contacts the gates of a multi-finger
  device above and below in turn, whatever is asked. Each series device of the
  hold therefore has a gate bar above and below, joined round its left end.
- The reference's start-up row first ran with the op-amps' schematic as its
  load (enable_us 2.14 us at tt), while the channel loads it with the drawn
  op-amps (2.49 us). ``signoff/wb_bias.toml`` lists the drawn op-amp as well,
  so the block's row sees the load that the channel gives it.

1.11 Chopped mode
-----------------

- CH1 was first sized with each NMOS body on VSS and each PMOS body on AVDD.
  At ss, 1.71 V and -20 C both halves then have a body effect that leaves
  the gate nearly off in the middle of the input range: the sizes of
  ``xch1_gp1_p1n`` and ``xch1_gp1_p1p`` gave 4.06 kOhm at 0.95 V (a copy of
  ``sweeps/chopper_switch.sp`` with the bodies on the rails, not
  committed), eight times the 500 Ohm that the inner loop allows. Each CH1
  switch now sits in a well tied to the input device's gate that it feeds,
  so its threshold does not rise with the input, and ``make
  chopper-switch`` gives 86.8, 124, 194, 305 and 383 Ohm at 0.80, 0.85,
  0.90, 0.95 and 1.00 V.
- The real-number model first took the channel's measured input offset as
  XA's offset parameter. The channel's input offset is (E_A - E_B) / 2, so
  the model carried half the offset that it was given. ``scripts/model_bench.py``
  now sets XA's parameter to twice the measured offset, and checks that the
  model's bursts at CHOP = 0 and 1 give the measured offset with each sign.
- The wells of CH1 that are tied to the gate nets (item 1) make a junction
  across every switch that is off. For pair 2 these junctions join P2's net
  (VCM in XA, the tap FB in XB) to YB, which is N2 of both op-amps. In
  power-down YB therefore rests near VCM instead of near VSS, and when the
  output stages turn on the junctions clamp YB's dip at about 0.3 V. With all
  four blocks extracted, ``signoff run signoff/wetbridge.toml`` then gave a
  model error of -25.35 % at ff (-11.40 % at tt, +3.29 % at ss) against the
  15 % of the specification: at gain 10 the transistors' YA settles 3.39 us
  after EN and the model's 2.53 us. Written out at ff (a copy of the model
  bench's gain-10 deck, not committed), the transistors' YA still lies
  0.32 mV above its final value 2.8 us after EN and decays with a time
  constant of about 0.3 us, six times the 50 uV band of a 50 mV step. NBIAS,
  the tail strings and the pair sources of both op-amps carry the same slow
  decay (0.3 us), which is the settling of the reference and its loads after
  EN; the model has no such settling. In copies of the schematic op-amp,
  putting the bodies of pair 2's eight CH1 switches on the rails removed the
  tail (YA at gain 10 and ff 3.08 us against 3.37 us), while the same change
  on pair 1 alone, on the switches that touch N2 alone, on the PMOS or the
  NMOS of pair 2 alone, or with pair 2's bodies on P2 left it. The row is
  not met; the attempts are in section 2, and the row stands in
  ``signoff/pending``.
- The chopper switches are 104 of the 226 devices of each extracted op-amp,
  because every finger of a kit-drawn switch is a device of its own. Every
  bench of the channel simulates both op-amps extracted, so the channel's
  rows took 1971 s in the same run (1094 s in the CI run before the
  choppers), and the DC sweep of the ``swing`` bench alone 576 to 640 s a
  corner. ``.ci/run`` on a fresh clone of commit cd45bd6 took 2196 s, over
  the 30 minutes that CI is aimed at; the time stands in
  ``signoff/pending``.
- Two figures of the extracted channel moved with the choppers although
  their rows hold. The reference's start-up on two op-amp loads
  (``startup``) fell from 2.44, 3.15 and 1.67 us to 1.38, 1.77 and 0.16 us
  at tt, ss and ff: the loads' followers now rest near 0.9 V in power-down
  through the same junctions, so their outputs no longer swing up from VSS
  while the reference starts, which was read from the deck and not
  simulated apart. The powered-down AVDD current at ff and 85 C rose from
  11.5 nA to 36.7 nA (limit 200 nA); its cause was not traced.

2 Recorded attempts at missed rows
==================================

Each attempt at a missed row is listed with the run that measured it.

- ``swing_high`` and ``swing_low``. Attempt 1, first-cut op-amp with a 40 uA
  output stage: ``signoff sim signoff/wetbridge.toml swing --corner tt`` gave
  1.540 V and 0.610 V at 1.71 V. Attempt 2, the 125 uA output stage: the same
  bench gave 1.586 V and 0.185 V at tt, 1.595 V and 0.160 V at ss, and
  1.571 V and 0.219 V at ff, all met.

- ``gain_ratiometric_g10`` and ``gain_ratiometric_g100`` (the bridge's common
  mode at AVDD/2, 30 mismatch samples). Before the repair the worst samples
  at ss were -1.06 % at gain 10, which missed, and -1.97 % at gain 100.
  Attempt 1, each input pair in its own isolated p-well tied to its tail:
  the nominal error at ss with the bridge at 0.855 V rose to -0.42 % and
  -0.88 % (scratch gain deck at ss, not committed), because the tail nodes
  rose by 42 mV and gave the tails more room. Attempt 2, a tail of one l=8
  device, a stack of four units at half the current density, and a cascode
  on the stack from an ideal bias, each on top of attempt 1: none moved the
  shift at gain 10 below -0.16 % (single device -0.41 %, half density
  -0.24 %, cascode -0.16 % at best), because the tail node leaves too little
  room for a cascode and the output resistance of the kit's device at 0.2 V
  is set by drain-induced barrier lowering, not by its saturation voltage.
  Shorter input devices of the same area lowered the loaded gain (-1.0 % at
  gain 100 with the bridge at 0.9 V) and were dropped. Attempt 3, tails of
  eight units of w=100 l=1 in series on top of attempt 1: the seven lower
  units degenerate the top one, the shift at gain 10 falls to -0.16 %, and
  the tail current stays at 20.6 uA at tt (21.0 uA before). ``signoff sim
  signoff/wetbridge.toml gain`` then gave worst samples of -0.74 % and
  -1.70 % at ss, -0.38 % and -1.39 % at tt, and +0.38 % and -1.18 % at ff,
  all met. The drawn op-amp builds each tail as two parallel strings of
  eight units of w=46 l=0.9, which fit the room that the isolated wells
  leave (section 1.6) and keep about 20 uA at tt; on the extracted op-amp
  the worst samples are given in the README's results table.

- ``model_wakeup`` (the model's wake-up against the transistors, within
  15 %), missed since the choppers (section 1.11). Attempt 1, CH1 as drawn,
  each switch in a well tied to the gate net that it feeds: ``signoff run
  signoff/wetbridge.toml`` on the four extracted blocks gave -11.40 % at tt,
  +3.29 % at ss and -25.35 % at ff, the worst at each corner being YA at
  gain 10; the schematic (``signoff sim signoff/wetbridge.toml model
  --corner tt,ff --schematic``) gave -13.44 % and -30.38 %. Attempt 2, in a
  copy of the schematic op-amp, the bodies of pair 2's CH1 switches on VSS
  and AVDD: the same command gave -7.27 % at ff, but +39.33 % at tt, where
  the transistors' YA at gain 100 settled at 9.49 us against the model's
  13.22 us; these switches are also 4.06 kOhm at 0.95 V and ss (section
  1.11), eight times the budget. Attempt 3, in a copy, all sixteen CH1
  switches as low-threshold devices (``nfet_01v8_lvt`` w=40 l=0.15 and
  ``pfet_01v8_lvt`` w=60 l=0.35) with their bodies on VSS and AVDD, which a
  copy of ``sweeps/chopper_switch.sp`` gave 81 to 221 Ohm from 0.80 to
  1.00 V at ss: ``signoff sim signoff/wetbridge.toml model --corner
  tt,ss,ff --schematic`` gave +59.63 %, +3.94 % and -7.90 %. The gain-10 YA
  now agrees at every corner, but at tt the transistors' YA at gain 100
  slews to within 11 mV of its final value 3 us after EN and settles at
  8.28 us, while the model (13.20 us) and the channel as drawn (14.80 us)
  are still about 360 mV short 3 us after EN and settle with the outer
  loop's time constant of about 1.7 us. In copies of the model bench's
  gain-100 deck at tt with the schematic op-amp in the extracted channel,
  YA settled at 14.30 us with the op-amp before the choppers, 14.42 us with
  CH1 as ideal 1 Ohm switches and CH2 and CH3 as drawn, 12.11 us with the
  low-threshold CH1 and ideal CH2 and CH3, and 9.00 us with the low-threshold
  CH1 and CH2 and CH3 as drawn, so the early finish follows the low-threshold
  CH1, and CH2 and CH3 add to it. None of the three is met, the
  drawn op-amp keeps attempt 1, and the row stands in ``signoff/pending``
  with its best figure, -25.35 % at ff.

3 Departures from the plan
==========================

- wb_mdoa has an eleventh port, PDN_N, for the pull-up of the driver gate,
  because a PMOS pull-up needs a gate that is low while powered down and the
  analog blocks hold no inverter but the one in wb_bias. wb_channel ties PDN_N
  to EN.
- The output stage of each op-amp runs at about 125 uA instead of 40 uA, so the
  loaded gain of XA keeps the gain error at gain 100 near -0.5 %. The whole IP
  draws 372.4 uA at tt on the extracted op-amp against 205 uA budgeted
  (``supply`` bench in ``signoff run signoff/wetbridge.toml``), with the
  limit at 450 uA.
- The counts are set by formula in ``rtl/wb_sequencer.sv`` from times
  measured on the extracted op-amp at the slowest corner or crossing: the
  release of the reset switches (1.50 us), YA inside 0.1 % before PULL falls
  (5.04 us at gain 10 and 19.48 us at gain 100, both at ss and 85 C, the
  larger of the two measurements that section 1.5 tells) and the pin inside
  0.1 % after CONNECT (0.64 us at gain 10 and 3.94 us at gain 100, both at
  ff, 85 C and 1.89 V with high resistors and capacitors), each multiplied
  by a margin of 1.2 and rounded up to whole 1 us cycles. PULL, CONNECT and
  READY change on cycles 4, 5 and 6 at gain 10 and 21, 22 and 27 at gain 100,
  against 2, 3, 5 and 16, 17, 23 in the plan,
  which lengthens the wake-up at gain 100 by about 4 us.
  With all four blocks extracted, ``make crossings`` and the CI corners gave
  YA at 5.26 us at gain 10 (ss at 85 C) and 18.77 us at gain 100 (ss at
  85 C, these counts), and the pin at 0.644 us and 3.93 us (ff, 85 C and
  1.89 V with high passives). By the same formula they give the same counts,
  so the RTL keeps the times it was set from. The smallest READY margin is
  then 0.355 us, at gain 10 on that last crossing.
- Each input pair sits in its own isolated p-well in a deep n-well, with its
  body tied to its own tail, and each tail is two parallel strings of eight
  w=46 l=0.9 devices instead of one stack of four w=72 l=2. This holds the
  gain when the bridge's common mode leaves VCM (section 2). Against the
  first schematic it cost some loaded gain and phase: the gain-100 error at
  ss moved from -0.59 % to -0.66 %, the inner loop's phase margin from
  74 deg to 64 to 68 deg, and the op-amp start-up at ss from 1.44 us to
  3.2 us, all still inside their limits.
- The extracted follower's unity-gain frequency at ss is 3.93 MHz
  (``signoff run signoff/wb_mdoa.toml``), just under the 4 MHz that the plan
  gave as its floor; the locked row reads only the phase margin, and the
  wake-up rows, which the bandwidth sets, are met on the extracted
  netlist.
- The locked divider row has mismatch samples and no list of corners, so
  signoff runs it at tt alone. The project row ``divider_extremes`` of
  ``signoff/wb_feedback.toml`` holds the same figure over the same samples at
  ss and ff.
- The planted fault that put the NMOS gate of tap T10 on G100 cannot be drawn
  alone, because each half of the drawn NMOS row joins its eight gates on one
  poly spine. It is replaced by ``nmos_taps_swapped``, a slip in the layout
  script's region table that exchanges the taps of the whole NMOS row, planted
  in the netlist and the script together. The gain-10 tap fault is planted
  the same way (design review P7).

4 Errors that the choppers do not exchange
==========================================

The choppers change the sign of the random errors of both input pairs and of
the mirror; what they do not exchange stays in a host's average of two bursts
with CHOP alternating. That remainder is the cascodes' mismatch, seen through
the mirror's output conductance, the second stage's, divided by the first
stage's gain, and the switches' own, and the plan budgets it at 10 uV
together: the worst of 30 mismatch samples of ``offset.chopped_uv`` at each
corner, against the project row's 50 uV. Before the choppers were drawn, a
copy of the schematic with the choppers as ideal 1 Ohm switches gave a worst
of 5.9, 7.2 and 5.0 uV and a sigma of 2.9, 3.5 and 2.5 uV at tt, ss and ff.

The runs of the drawn choppers give the figures in the following table, read
from each sample's log of the ``offset`` bench (30 samples a corner, gain
100).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Range of the average
     - Mean
     - Sigma
   * - ``signoff run signoff/wetbridge.toml``, four blocks extracted
     - tt
     - -4.63 to +6.18 uV
     - +0.63 uV
     - 2.59 uV
   * -
     - ss
     - -5.72 to +7.51 uV
     - +0.73 uV
     - 3.17 uV
   * -
     - ff
     - -4.30 to +5.49 uV
     - +0.57 uV
     - 2.27 uV
   * - ``signoff sim signoff/wetbridge.toml ... --schematic``
     - tt
     - -6.65 to +9.64 uV
     - -0.00 uV
     - 2.85 uV
   * -
     - ss
     - -8.19 to +12.07 uV
     - -0.10 uV
     - 3.57 uV
   * -
     - ff
     - -5.64 to +8.23 uV
     - +0.09 uV
     - 2.44 uV

The sigma with the real switches is that of the ideal ones within 0.1 uV, so
the switches add no share that these runs can tell apart, and the remainder
is the cascodes' and the second stage's. On the extracted netlist the budget
holds at every corner, worst 7.51 uV at ss (sample 19). On the schematic one
sample misses it: sample 10 at ss gives 12.07 uV, 3.4 sigma from the mean,
while the next worst at ss is 7.53 uV. The two netlists draw their samples
apart, so the budget of 10 uV is about 2.8 sigma at ss and the worst of 30
samples falls on either side of it from one draw to the next; the project
row's 50 uV is 14 sigma. The extracted mean of about +0.6 uV at every corner,
against zero on the schematic, is a systematic error of the drawn wiring that
the choppers do not exchange; it was not traced to a net.
