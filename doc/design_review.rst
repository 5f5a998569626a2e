=============================
wetbridge design review table
=============================

1 Scope
=======

The architecture was reviewed by reading, before any circuit was drawn, for
ordinary operation, operation at the limits and across mode changes, and the
budgets. A second reading of the plan added case Q1. The first whole channel
was then read as netlists and waveforms and run at crossings of the ranges
(cases L1 to L5), and the plan of the drawn op-amp and the model was read for
faults between the parts (cases P1 to P5). The landed channel was run again as
a user would run it (cases L6 to L10), and the plan for every block drawn and
the chopped mode was read against the landed netlists (cases P6 to P10). Each
row gives the case that fails, its severity, the change made
and the bench or run that covers it.
Where a bench is named, it is a bench of ``signoff/wetbridge.toml`` and runs at
tt, ss and ff in CI unless stated otherwise.

2 Findings
==========

The findings and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Series hold gate at ss, 1.71 V, -20 C with OUT near 0.95 V: VTn plus
       abs(VTp) with body effect exceeds the supply, so a W/L 20 gate is about
       22 kOhm into 100 kOhm and gain 10 reads about 9.0.
     - serious
     - Series gate bodies switched to IN while connected; below 300 Ohm from
       0.25 to 1.55 V at ss.
     - ``gain`` rows at ss; ``hold_ohm_085``, ``hold_ohm_095`` and
       ``hold_ohm_110`` printed by the gain bench; ``swing`` rows.
   * - R2
     - Offset sigma of 0.76 to 1.0 mV with input pairs sized for offset alone
       and an equal-area PMOS mirror; 30 samples within 1.5 mV is unlikely.
     - serious
     - Offset budget holds every matched device; mirror devices of about
       800 um2.
     - ``offset`` row, 30 samples at three corners; signoff prints the sigma
       beside the worst sample.
   * - R3
     - 110 um2 input devices give about 95 nV/rtHz at 1 kHz, and flicker noise
       rises about 10 % from 25 C to 85 C.
     - serious
     - Input devices of about 700 um2, noise budgeted at ff and 85 C, larger
       gate capacitance carried into the tap pole.
     - ``noise`` row at ff; ``stability`` rows with the real input devices.
   * - R4
     - Powered down, the output PMOS of XA alone stands between AVDD and VCM
       with 0.99 V across it at ff and leaks tens to hundreds of nA.
     - serious
     - PDN header in the output stage of both op-amps, pull-up of the
       second-stage gate, every complementary control made by the sequencer on
       DVDD.
     - ``supply_off`` at ff; VCM current printed by the supply bench.
   * - R5
     - A supply ramp with EN already high never resets the sequencer, which can
       start with READY and CONNECT high while the reference starts.
     - serious
     - BIASOK from the reference; the sequencer is reset while EN or BIASOK is
       low.
     - ``startup_ramp`` row (reference after a supply ramp with EN high);
       ``ready`` bench, pair 2, with the whole IP on that ramp and the row
       ``ready_settled``; the reset test in Icarus (row ``sequencer_reset``)
       and the self-checking testbench's loss of BIASOK while active (row
       ``sequencer_bench``).
   * - R6
     - The models configuration runs no DRC, LVS or extraction, so drawn
       op-amps and the extracted rows go unchecked.
     - serious
     - ``signoff/wb_mdoa.toml`` of kind analog with its own row, and the models
       configuration simulates the extracted op-amp.
     - drc, lvs and pex of ``signoff/wb_mdoa.toml`` and its row ``stability``
       (``follower`` bench); every bench of ``signoff/wetbridge.toml`` runs on
       the extracted op-amp.
   * - R7
     - At gain 100 the tap is one unit against 49, so a narrow unit gives about
       1.4 % gain sigma, and tail mismatch adds about 0.5 %.
     - serious
     - String units of w = 5.73 um; large matched tails.
     - Stretch rows ``gain_mismatch_g10`` and ``gain_mismatch_g100``: the gain
       bench over 30 mismatch samples, at tt in CI, printed and gating
       nothing, since the locked gain rows carry no mismatch.
   * - R8
     - The plan needed a held 0.9 V source of 100 Ohm or less that no bench or
       budget supplied.
     - serious
     - VCM is the output reference input, at most 50 Ohm while EN is high, and
       may float while EN is low.
     - Every bench drives VCM through 50 Ohm; the supply bench prints the VCM
       current.
   * - R9
     - At 3 MHz the gain-100 loop needs 18.3 us to reach 0.1 %, and YA starts
       near 0.15 V after the Miller kick.
     - minor
     - Op-amp floor of 4 MHz at ss, counts from a formula with 20 % margin.
     - ``wakeup`` and ``function`` rows.
   * - R10
     - With the outer loop closed the return ratio at the N2 input of XB
       crosses 0 dB twice, so its phase margin reads nonsense.
     - minor
     - Inner margin taken on XB alone as a follower, P2 fed through the tap
       impedance, loaded by the gate of XA.
     - ``stability_inner`` row.
   * - R11
     - Flip-flops held in reset still draw about 25 nA each from a running
       clock at ff and 85 C.
     - minor
     - Clock gated off in reset for all but the synchronisers; DVDD current
       printed with the clock stopped and running.
     - ``supply`` bench (``sequencer_leak_na``, ``sequencer_clocked_na``).
   * - R12
     - Range gates weak at ss with FB near 0.9 V add to the 8 kOhm tap in the
       pole with the input of XB and in the noise.
     - minor
     - Range gates of W/L 20 or more; pole at least three times the gain-10
       loop bandwidth at ss.
     - ``stability_outer`` at ss; ``noise`` row.
   * - Q1
     - READY count set short (18 instead of 23 cycles at gain 100) lets READY
       rise with OUT still about 0.7 % away, while function passes at 2 % and
       settle_us ignores READY; gain 10, negative input and range changes are
       held by nothing.
     - serious
     - READY is judged against the settling of OUT in every case.
     - Project rows ``ready_settled_g100`` and ``ready_settled_g10`` on the
       wake-up benches (+5 mV), and ``ready_settled`` on the ``ready`` bench
       (-5 mV in each range, a range change each way, a supply ramp), each
       holding the time from OUT entering its 0.1 % band to READY at zero or
       more.
   * - L1
     - A bridge excited from AVDD sits at AVDD/2 (0.855 V at 1.71 V) while VCM
       stays at 0.9 V. At ss the gain error moved from -0.14 % to -0.62 % at
       gain 10, and the worst of 30 samples reached -1.06 %.
     - serious
     - Cause split on scratch copies of the gain bench: the tails (their
       current follows the tail node of pair 1) gave most of the shift, the
       body effect of the input pairs the rest. Each pair sits in an isolated
       p-well tied to its tail, and each tail is two parallel strings of
       eight units in series.
     - Project rows ``gain_ratiometric_g10`` and ``gain_ratiometric_g100``:
       the gain bench with the bridge excited from AVDD, 30 samples at tt, ss
       and ff. ``bridge_cm`` of the gain bench sweeps the common mode
       (``signoff sim ... gain --at bridge_cm=...``).
   * - L2
     - At ss and 85 C, OUT rises 22 % of its step beyond its final value for
       about 1 us after CONNECT, while the loop recovers the charge that the
       pin load takes from YA.
     - minor
     - None needed for the rows, because READY is still low. The peak is
       printed so that a sampling stage downstream can be set against it.
     - ``wakeup`` and ``wakeup_g10`` print ``overshoot_v`` and
       ``overshoot_pct``.
   * - L3
     - The active AVDD current is 456.8 uA at ff, 85 C and 1.71 V (``make
       crossings``) and 464.5 uA at ff, 85 C and 1.89 V (the ``supply`` run
       at ff of ``signoff run signoff/wetbridge.toml``, read from its log),
       on the extracted op-amp, against a limit that the specification sets
       at tt.
     - minor
     - None in the circuit. The current at every corner is to be listed in
       the datasheet, which is not written yet.
     - ``supply`` bench at tt, ss and ff.
   * - L4
     - The last-exit settling measurement was written five times, and
       ``wakeup_g10.sp`` was ``wakeup.sp`` with four values changed.
     - minor
     - One settling measurement (``benches/wb_settling.ctl``), one phase
       margin measurement (``benches/wb_loop_margin.ctl``) and one wake-up
       body (``benches/wb_wakeup.spice``), included by the decks.
     - The same benches and rows, and the tests of the measurements in
       ``tests/benches/``.
   * - L5
     - READY drives a logic input of the host, but no bench loaded it.
     - minor
     - A kit inverter on DVDD loads READY in the whole-IP benches.
     - ``wakeup``, ``wakeup_g10``, ``ready`` and ``supply``.
   * - P1
     - Gain 10 at ss with a ratiometric bridge (worst sample -1.06 %): a
       repair of the tails alone leaves the body effect, and a cascoded tail
       needs about 0.1 V more at a tail node near 0.18 V.
     - serious
     - The cause was split first (L1), and input bodies tied to their tails
       address both mechanisms.
     - As L1.
   * - P2
     - At gain 100 at least 17 us of a 21.6 us wake-up are clock cycles that
       the model and the transistors count with the same RTL, and YA settles
       while the pin is held, so a model with half the loop bandwidth would
       still agree within 15 %; a block fault moves both sides together, and
       loop constants fitted from the whole-channel run make the agreement
       circular.
     - serious
     - model.wakeup_error_pct is the worst, over both gains at +5 mV, of the
       model's error on EN to YA within 0.1 % behind the hold and on EN to
       OUT within 0.1 %. The loop's constants come from block decks of one
       op-amp (AC loop gain loaded as XA and as XB, wake-up and slew,
       output resistance) and from operating points of the channel (gain
       error, gate resistances, currents), never from the whole-channel run.
     - The row ``model_wakeup`` of the ``model`` bench at tt, ss and ff
       (``scripts/model_bench.py``, ``benches/model/``), met within -5.4 to
       +3.5 % in ``signoff run signoff/wetbridge.toml``.
   * - P3
     - An op-amp drawn in fingers adds devices and every parasitic capacitor
       to whole-IP transients that already took most of the 615 s of CI.
     - minor
     - One extracted whole-IP run timed before the channel moved to the
       extracted op-amp (wakeup at ss: 332 s of CPU against 261 s on the
       schematic), every whole-IP transient ended about 6.5 us after READY,
       the five ``ready`` cases run side by side, KLU on the whole-IP
       transients, and the CI time kept in the README.
     - The CI time and the time of the longest bench in the README.
   * - P4
     - A finger order that breaks the common centroid, or unequal source legs
       of the two pairs, passes DRC, LVS and every simulation, because
       capacitance-only extraction keeps every operating point and mismatch
       draws are random per device.
     - serious
     - A product test reads the built GDS and checks the centroids of every
       matched group and the source legs of the two pairs. The layout fault
       swaps two cascode islands. One resistance-and-capacitance extracted
       gain run is kept as a make target outside CI.
     - ``make test-layout`` in CI, the fault ``swapped_cascode_islands`` of
       ``signoff/wb_mdoa.toml``, and ``make gain-rc``.
   * - P5
     - The slowest wake-up and the smallest READY margin were found at
       crossings (ss at 85 C), on a circuit that was then resized and drawn.
     - minor
     - The crossings run last, on the extracted op-amp with the final
       counts, and a project row holds the gain-10 READY margin at ss and
       85 C in CI.
     - ``make crossings`` (recorded in ``doc/crossings.rst``) and the row
       ``ready_settled_g10_hot``.
   * - L6
     - At gain 100 and tt one sample holds 1.04 mV rms of output noise from
       0.1 Hz to 100 MHz, twice the 0.1 % band of a full-scale step, and no
       row or datasheet figure told a user what one burst resolves.
     - serious for the datasheet
     - The noise bench runs one .noise from 0.1 Hz to 100 MHz and
       ``scripts/noise_bands.py`` reports ``sample_uv`` (that noise over the
       in-band gain) and ``lf_uv`` (0.1 to 10 Hz of samples taken at 100
       bursts a second, with the share of each sample's broadband noise that
       the sampling folds into the band). The datasheet states both and what
       averaging does to them.
     - Rows ``noise_sample`` and ``noise_lf`` (reported) at tt, ss and ff;
       known answers in ``tests/benches/test_noise_bands.py``.
   * - L7
     - The self-checking testbench compared READY with OUT alone, so a gain-100
       CONNECT count cut to 8 passed it.
     - minor
     - The testbench also checks, in every wake-up and restart, that YA of the
       model is within 0.1 % of its held value before CONNECT rises. With the
       gain-100 CONNECT count cut to 8 in a scratch copy it failed all six
       gain-100 cases, two of which the OUT check alone passed.
     - Row ``sequencer_bench``.
   * - L8
     - The model took its powered-down current from an operating point with
       EN low (0.16 nA at tt, 1.3 nA at ff), while the supply bench measured
       11.7 nA at ff in a transient.
     - minor
     - ``benches/model/model_dc.sp`` averages the AVDD current 16 to 24 us
       after EN falls from a held burst, as the supply bench does.
     - Row ``model_average_current``.
   * - L9
     - At CONNECT the 5 pF pin at 0.9 V shares charge with YA, OUT peaks at
       1.506 V about 10 ns later and the pin then recovers with the gain-100
       loop's time constant.
     - minor
     - None. READY stays low through the recovery and the datasheet says
       that OUT must not be used before READY.
     - Rows ``ready_settled``, ``ready_settled_g100`` and
       ``ready_settled_g10``; the overshoot printed by the wake-up benches.
   * - P6
     - At gain 100 the ratio is one string unit against 50, so every ohm in
       series with unit 1 alone adds about 0.09 % of gain error at ss, and a
       50 um link from a central unit to an edge pin is about 35 ohm (-3.1 %).
       Capacitance-only extraction and LVS see none of it.
     - serious
     - The VCM pin of the string is drawn on unit 1's own contact and T1 is
       taken at its other contact, and the links in series with unit 1 are
       budgeted at 2 ohm.
     - ``tests/layout/check_string.py`` on the built GDS in ``make
       test-layout``, and ``make gain-rc`` with the string drawn.
   * - P7
     - Both planted circuit faults patched the string's netlist. Once the
       string is drawn the channel simulates its extracted netlist, so such a
       patch changes nothing simulated or breaks LVS.
     - serious
     - Each fault patches the netlist and the layout script of the string
       together, and its build rebuilds the layout before the run. The gate
       of T10 alone on G100 cannot be drawn, because each half of the drawn
       NMOS row shares one poly spine, so that fault became
       ``nmos_taps_swapped``, the NMOS row's taps exchanged.
     - The faults ``gain10_tap_one_unit_high`` and ``nmos_taps_swapped`` of
       ``signoff/wetbridge.toml``.
   * - P8
     - CHOP synchronised like GAIN and cleared in reset would flip every
       switch about 2.5 us after EN, and a change of CHOP while EN is high
       would restart the burst.
     - serious
     - CHOPQ from a latch transparent while EN is low, with no synchroniser
       and no restart.
     - The sequencer bench (``sequencer`` row) changes CHOP four times in
       each burst while EN is high and fails on any move of an output, and
       checks that CHOPQ follows CHOP while EN is low; the reset test drives
       CHOP and fails on any unknown output. In a scratch copy with the
       latch made transparent while EN is high (not a product switch),
       ``make sequencer-bench`` reported 119 failures.
   * - P9
     - Every row at both CHOP levels would take CI to about 1,770 s of its
       1,800 s aim.
     - serious
     - CI runs the offset at both levels, the gain rows and the gain-100
       wake-up at ss with CHOP high, and a make target the rest.
     - The project rows ``offset_chop1``, ``offset_chopped``,
       ``gain_error_g10_chop1``, ``gain_error_g100_chop1``, ``wakeup_chop1``
       and ``ready_settled_g100_chop1`` in CI; ``make chop-rows`` for the
       rest (doc/chopped_rows.md). The CI time is in the README.
   * - P10
     - A chopped noise goal of 0.3 uV rms from 0.1 to 10 Hz counted only the
       chopped 1/f part and left out about 4 uV that sampling folds into the
       band.
     - serious
     - Both modes report the band with the folded share.
     - ``noise_lf`` and ``noise_lf_chopped`` of the same ``noise`` run, and
       the datasheet's chopped-mode section, which sets the two side by
       side.
   * - L10
     - A 100 us supply ramp with EN high let READY rise before OUT settled,
       and VCM carried a wake-up pulse several times the stated 20 uA.
     - minor
     - Datasheet sections 2, 4.1 and 4.5 state both.
     - None; documents only.
