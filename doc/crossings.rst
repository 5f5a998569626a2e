=========================
Crossings of the ranges
=========================

.. This file is written by scripts/crossings_table.py from the run
   ``make crossings``; do not edit it by hand.

The run ``make crossings`` simulated the benches below once at each crossing of
process, supply, temperature and passives that the specification's ranges
allow, on the extracted op-amp and the final counts of the sequencer, with
no mismatch samples. Where a row sets its own supply or temperature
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
     - -0.768
     - -0.7261
     - -0.7871
     - -0.7652
     - -0.6808
     - -0.8752
     - -0.6825
   * - function
     - -2 to 2 %
     - -0.768
     - -0.7261
     - -0.7871
     - -0.7652
     - -0.6808
     - -0.8752
     - -0.6825
   * - gain_error_g10
     - -1 to 1 %
     - -0.07059
     - -0.03951
     - -0.09046
     - -0.1579
     - -0.007828
     - -0.1188
     - -0.07846
   * - gain_error_g100
     - -2 to 2 %
     - -0.618
     - -0.598
     - -0.6533
     - -0.6268
     - -0.5373
     - -0.7382
     - -0.5513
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
     - 27.32
     - 25.89
     - 25.54
     - 25.41
     - 27.44
     - 26.68
     - 26.16
   * - noise
     - 80 nV/rtHz or less
     - 60.92
     - 59.53
     - 52.98
     - 52.95
     - 61.46
     - 59.89
     - 53.88
   * - supply_active
     - 450 uA or less
     - 363.7
     - 456.8 miss
     - 390.2
     - 410.3
     - 351.8
     - 394.4
     - 352
   * - supply_off
     - 200 nA or less
     - 9.333
     - 13.81
     - 3.319
     - 3.302
     - 11.74
     - 15.77
     - 2.863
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
     - 77.52
     - 73.56
     - 73.26
     - 73.09
     - 77.76
     - 75.54
     - 75.65
   * - stability_inner
     - 45 deg or more
     - 74.17
     - 63.14
     - 61.23
     - 60.34
     - 74.88
     - 67.92
     - 67.7
   * - startup_enable
     - 10 us or less
     - 0.2243
     - 0.2372
     - 2.434
     - 2.511
     - 0.166
     - 0.175
     - 2.862
   * - startup_ramp
     - 10 us or less
     - 0
     - 0.03716
     - 0.5255
     - 0.7691
     - 0
     - 0.08727
     - 0.7137
   * - wakeup_g10
     - 20 us or less
     - 7.135
     - 6.945
     - 6.906
     - 6.895
     - 7.145
     - 7.043
     - 6.992
   * - ready_settled_g100
     - 0 us or more
     - 1.181
     - 2.612
     - 2.963
     - 3.089
     - 1.063
     - 1.822
     - 2.344
   * - ready_settled_g10
     - 0 us or more
     - 0.3685
     - 0.5578
     - 0.5969
     - 0.6087
     - 0.3579
     - 0.4593
     - 0.5115
   * - ready_settled_g10_hot
     - 0 us or more
     - 0.3685
     - 0.5578
     - n/a
     - n/a
     - 0.3579
     - 0.4593
     - n/a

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

Rows outside their limits at a crossing:

- channel: supply_active at ff_hot_low: the specification sets this limit at tt alone; the current at every corner is for the datasheet (design review L3)
