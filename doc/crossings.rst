=========================
Crossings of the ranges
=========================

.. This file is written by scripts/crossings_table.py from the run
   ``make crossings``; do not edit it by hand.

The run ``make crossings`` simulated the benches below once at each crossing of
process, supply, temperature and passives that the specification's ranges
allow, on the four extracted blocks and the final counts of the sequencer.
A row over mismatch samples gives its worst sample, and the other rows ran
with none. Where a row sets its own supply or temperature
(``at`` in the configuration) and that setting differs from the
crossing's, the run was not at the crossing and the cell reads n/a.
The crossings are these:

- ``ss_hot``: ss, 1.71 V, 85 C, R high, C high
- ``ff_hot_low``: ff, 1.71 V, 85 C, R low, C low
- ``ff_cold_low``: ff, 1.71 V, -20 C, R low, C low
- ``ss_passives_low``: ss, 1.71 V, -20 C, R low, C low
- ``ff_passives_high``: ff, 1.89 V, 85 C, R high, C high
- ``sf_hot_low``: sf, 1.71 V, 85 C, R and C typical
- ``fs_cold_low``: fs, 1.71 V, -20 C, R and C typical

.. list-table:: channel
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_low
     - ss_passives_low
     - ff_passives_high
     - sf_hot_low
     - fs_cold_low
   * - function_typ
     - -2 to 2 %
     - -0.7664
     - -0.7249
     - -0.7855
     - -0.764
     - -0.6788
     - -0.874
     - -0.6803
   * - function
     - -2 to 2 %
     - -0.7664
     - -0.7249
     - -0.7855
     - -0.764
     - -0.6788
     - -0.874
     - -0.6803
   * - gain_error_g10
     - -1 to 1 %
     - -0.07069
     - -0.0391
     - -0.08934
     - -0.1586
     - -0.007475
     - -0.1188
     - -0.07684
   * - gain_error_g100
     - -2 to 2 %
     - -0.6169
     - -0.5969
     - -0.6519
     - -0.6257
     - -0.5359
     - -0.7374
     - -0.5495
   * - swing_high
     - 1.55 V or more
     - 1.57
     - 1.566
     - 1.585
     - 1.585
     - n/a
     - 1.565
     - 1.596
   * - swing_low
     - 0.25 V or less
     - 0.21
     - 0.2198
     - 0.1704
     - 0.1751
     - n/a
     - 0.2206
     - 0.1647
   * - wakeup
     - 40 us or less
     - 27.28
     - 25.86
     - 25.5
     - 25.38
     - 27.43
     - 26.65
     - 26.14
   * - noise
     - 80 nV/rtHz or less
     - 60.9
     - 59.51
     - 52.97
     - 52.94
     - 61.44
     - 59.87
     - 53.86
   * - supply_active
     - 450 uA or less
     - 364.7
     - 458.2 miss
     - 391.8
     - 411.8
     - 352.8
     - 395.5
     - 353.4
   * - supply_off
     - 200 nA or less
     - 9.135
     - 13.64
     - 3.372
     - 3.369
     - 11.55
     - 15.6
     - 2.917
   * - sequencer_leakage
     - reported
     - 0.6327
     - 4.695
     - 0.5805
     - 0.5568
     - 5.913
     - 2.537
     - 0.5668
   * - stability_outer
     - 45 deg or more
     - 77.3
     - 73.24
     - 72.93
     - 72.8
     - 77.49
     - 75.26
     - 75.4
   * - stability_inner
     - 45 deg or more
     - 74.23
     - 63.31
     - 61.42
     - 60.38
     - 75.05
     - 68.05
     - 67.82
   * - startup_enable
     - 10 us or less
     - 0.3011
     - 0.1736
     - 2.393
     - 2.474
     - 0.2503
     - 0.2272
     - 2.812
   * - startup_ramp
     - 10 us or less
     - 0
     - 0.02542
     - 0.4462
     - 0.7385
     - 0
     - 0.07304
     - 0.6997
   * - wakeup_g10
     - 20 us or less
     - 7.146
     - 6.948
     - 6.908
     - 6.898
     - 7.147
     - 7.049
     - 6.996
   * - ready_settled_g100
     - 0 us or more
     - 1.222
     - 2.647
     - 3.005
     - 3.125
     - 1.068
     - 1.853
     - 2.366
   * - ready_settled_g10
     - 0 us or more
     - 0.3575
     - 0.555
     - 0.5954
     - 0.6053
     - 0.3554
     - 0.4538
     - 0.5072
   * - ready_settled_g10_hot
     - 0 us or more
     - 0.3575
     - 0.555
     - n/a
     - n/a
     - 0.3554
     - 0.4538
     - n/a
   * - noise_sample
     - reported
     - 10.94
     - 11.95
     - 9.983
     - 10.04
     - 10.98
     - 11.32
     - 9.637
   * - noise_lf
     - reported
     - 5.293
     - 5.7
     - 4.809
     - 4.834
     - 5.316
     - 5.439
     - 4.675

.. list-table:: op-amp
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_low
     - ss_passives_low
     - ff_passives_high
     - sf_hot_low
     - fs_cold_low
   * - stability
     - 45 deg or more
     - 68.99
     - 57.49
     - 56.04
     - 55.31
     - 69.48
     - 62.65
     - 62.62

.. list-table:: gain network
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_low
     - ss_passives_low
     - ff_passives_high
     - sf_hot_low
     - fs_cold_low
   * - divider
     - -2 to 2 %
     - -0.7466
     - -0.7538
     - -0.7642
     - -0.7642
     - -0.7465
     - -0.7488
     - -0.7589

.. list-table:: hold
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_low
     - ss_passives_low
     - ff_passives_high
     - sf_hot_low
     - fs_cold_low
   * - hold
     - -1 to 1 %
     - -0.06688
     - -0.04492
     - -0.09497
     - -0.2171
     - -0.0345
     - -0.05816
     - -0.1061

.. list-table:: reference
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_low
     - ss_passives_low
     - ff_passives_high
     - sf_hot_low
     - fs_cold_low
   * - startup
     - 10 us or less
     - 0.3011
     - 0.1736
     - 2.393
     - 2.474
     - 0.2503
     - 0.2272
     - 2.812

Rows outside their limits at a crossing:

- channel: supply_active at ff_hot_low: the specification sets this limit at tt alone; the current at every corner is for the datasheet (design review L3)
