=============================
wetbridge design review table
=============================

1 Scope
=======

The architecture was reviewed by reading, before any circuit was drawn, for
ordinary operation, operation at the limits and across mode changes, and the
budgets. A second reading of the plan added case Q1. Each row gives the case
that fails, its severity, the change made and the bench or run that covers it.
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
       ``ready_settled``; the reset test in Icarus is not built yet and is
       listed in ``signoff/pending``.
   * - R6
     - The models configuration runs no DRC, LVS or extraction, so drawn
       op-amps and the extracted rows go unchecked.
     - serious
     - ``signoff/wb_mdoa.toml`` of kind analog with its own row, and the models
       configuration simulates the extracted op-amp.
     - Not built yet: the layout is listed in ``signoff/pending``.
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
