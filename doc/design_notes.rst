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

2 Recorded attempts at missed rows
==================================

Each attempt at a missed row is listed with the run that measured it.

- ``swing_high`` and ``swing_low``. Attempt 1, first-cut op-amp with a 40 uA
  output stage: ``signoff sim signoff/wetbridge.toml swing --corner tt`` gave
  1.540 V and 0.610 V at 1.71 V. Attempt 2, the 125 uA output stage: the same
  bench gave 1.586 V and 0.185 V at tt, 1.595 V and 0.160 V at ss, and
  1.571 V and 0.219 V at ff, all met.

3 Departures from the plan
==========================

- wb_mdoa has an eleventh port, PDN_N, for the pull-up of the driver gate,
  because a PMOS pull-up needs a gate that is low while powered down and the
  analog blocks hold no inverter but the one in wb_bias. wb_channel ties PDN_N
  to EN.
- The output stage of each op-amp runs at about 125 uA instead of 40 uA, so the
  loaded gain of XA keeps the gain error at gain 100 near -0.5 %. The whole IP
  draws 377.4 uA at tt against 205 uA budgeted (``supply`` bench at tt), with
  the limit at 450 uA.
- The counts are still the first values of the plan (2, 3, 5 and 16, 17, 23
  cycles). READY rises 1.47 us after OUT is inside its band at gain 10 at ss
  (``wakeup_g10`` and ``ready`` benches), the smallest margin of all cases, so
  the counts are to be set again from the extracted netlist.
