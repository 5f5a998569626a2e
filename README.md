# wetbridge

wetbridge is a duty-cycled instrumentation amplifier for a resistive strain-gauge bridge on a wearable patch, built in SKY130 at transistor level. It wakes from EN to an output settled within 0.1 % in 40 us or less, amplifies the bridge by 10 or 100 (pin GAIN) and is powered down between bursts of bridge excitation. It runs from 1.71 to 1.89 V over -20 to 85 C.

The channel is two identical multi-differential op-amps (MDOAs) with mutual offset compensation. Each MDOA sums two NMOS input pairs into one wide-swing cascoded PMOS mirror and drives a Miller-compensated PMOS common-source stage. XA takes the bridge on its first pair and the loop on its second; XB, a unity follower on its second pair, takes the bridge in the opposite sense. Systematic offset and common-mode error of the two cells cancel at the output, so common-mode rejection rests on pair matching and on no resistor ratio. A res_high_po string sets the gain, with range gates outside the gain path, and a body-switched hold gate keeps OUT at VCM while the loop settles closed. A beta-multiplier reference biases both cells, and a SystemVerilog sequencer on DVDD counts clock cycles after EN before it releases the hold and raises READY.

## 1 Block diagram

The signal path and the controls are drawn below.

```
 EN ──► wb_bias ──NBIAS, PCAS, PDN──► XA, XB
                └─BIASOK──────────────────────► wb_sequencer ◄── CLK, EN, GAIN, CHOP
 XA, XB ◄── CHOPQ, CHOPQ_N (latched while EN is low) ──┤
 INP, INN ──► XA.P1/N1 and XB.N1/P1                   │
 XA.YA ──► wb_feedback (50 units, taps 1 and 10) ──FB──► XB.P2
 XB.YB ──► XB.N2 and XA.N2                            │ PULL, CONNECT, G100
 XA.YA ──► wb_hold (series gate, pull to VCM) ──► OUT ◄┘ READY ──►
```

With vd = INP - INN and beta = 0.2 or 0.02, OUT - VCM = (2 vd ± (E_A - E_B)) / beta, where E_A and E_B are the input-referred random errors of the two cells and the sign is that of the chopper polarity CHOP taken when EN rose. Three choppers in each op-amp (at the gates of both input pairs, at their drains and at the mirror's drains) change the sign of each cell's random error while the signal keeps its sign, so a host that alternates CHOP between bursts and averages each pair of samples removes the input stages' offset, drift and low-frequency 1/f noise (the datasheet's chopped-mode section).

## 2 Results

The datasheet, `doc/datasheet.md`, states the characteristics over the specification's ranges with its curves. Every figure below was made by ngspice 45 on the kit's models, or by Icarus and OpenROAD where the view says so. Two runs on the circuits, benches and sequencer netlist of this commit fill the table:

- extracted: `signoff run` of `signoff/wetbridge.toml` and of the four block configurations (the CI job; the table takes this column from a run of the same circuits in the work tree, whose 721 channel values equal those of the CI run of section 6), where both op-amps, the string, the hold and the reference are simulated as Magic extracts them (capacitance only) from `build/layout/CELL.gds`, and the top levels and the kit cells of the sequencer are their SPICE netlists. signoff labels the channel's figures "schematic" or "configured" in its own table because the top level is not drawn.
- schematic: `signoff sim signoff/wetbridge.toml gain offset swing cmrr noise stability drift wakeup wakeup_g10 supply startup ready model sequencer flow --schematic --out build/signoff/schematic`, the same benches with every block from `spice/`, and `signoff sim signoff/CELL.toml BENCH --schematic --out build/signoff/schematic_CELL` for each drawn block.

Each row runs at its own corners: tt (1.8 V, 25 C), ss (1.71 V, -20 C, high R and C) and ff (1.89 V, 85 C, low R and C) unless the specification names fewer; the mismatch rows without a corner list (drift, the two gain-mismatch rows and the locked divider row) run at tt alone. The view is what the extracted run's figure comes from: the four extracted blocks in the channel, one block alone in its own configuration (`follower`, `divider`, `hold`, and `startup` of the reference's row), the real-number model against the extracted channel (`model`), the sequencer's RTL with the model and its gate netlist in Icarus (`sequencer`), or the sequencer routed by the stock flow (`flow`); the last two are the same in both runs. The worst corner is the value with the least margin to the limit, with the corner (and sample or setting) that gave it; a row with no limit shows its range. The change is extracted minus schematic; mismatch samples are drawn apart in the two netlists, so where a worst value is a sample the change is that of its margin to the limit (positive where the extracted netlist has more margin). The table is written by `scripts/results_table.py` (`make results-table`) from the runs' `spec/values.csv`; do not edit it by hand.

<!-- results table: begin, written by scripts/results_table.py -->
| Row | Figure | Limit | View | tt, schematic | tt, extracted | change | worst, schematic | worst, extracted | change |
|-----|--------|-------|------|---------------|---------------|--------|------------------|------------------|--------|
| function_typ | wakeup.ready_error_pct | -2 to 2 % | extracted | -0.6543 (tt) | -0.6541 (tt) | +0.0002 | -0.6543 (tt) | -0.6541 (tt) | +0.0002 |
| function | wakeup.ready_error_pct | -2 to 2 % | extracted | -0.6543 (tt) | -0.6541 (tt) | +0.0002 | -0.7979 (ss) | -0.7991 (ss) | -0.0012 |
| gain_error_g10 | gain.error_g10_pct | -1 to 1 % | extracted | -0.02097 (tt) | -0.02016 (tt) | +0.000811 | -0.1741 (ss) | -0.1724 (ss) | +0.00173 |
| gain_error_g100 | gain.error_g100_pct | -2 to 2 % | extracted | -0.5301 (tt) | -0.5276 (tt) | +0.00245 | -0.6605 (ss) | -0.6565 (ss) | +0.00399 |
| offset | offset.input_offset_mv | -1.5 to 1.5 mV | extracted | 0.7581 (tt sample 19) | 0.6399 (tt sample 2) | margin +0.118 | 0.7633 (ss sample 19) | 0.6508 (ss sample 2) | margin +0.112 |
| swing_high | swing.out_high_v | 1.55 V or more | extracted | 1.58 (tt vdd=1.71) | 1.58 (tt vdd=1.71) | +3e-05 | 1.565 (ff vdd=1.71) | 1.566 (ff vdd=1.71) | +3e-05 |
| swing_low | swing.out_low_v | 0.25 V or less | extracted | 0.1852 (tt vdd=1.71) | 0.1852 (tt vdd=1.71) | -2.7e-05 | 0.2198 (ff vdd=1.71) | 0.2198 (ff vdd=1.71) | -3.1e-05 |
| cmrr | cmrr.cmrr_db | 66 dB or more | extracted | 100.3 (tt sample 17) | 99.64 (tt sample 21) | margin -0.649 | 96.44 (ss sample 10) | 98.75 (ss sample 7) | margin +2.31 |
| wakeup | wakeup.settle_us | 40 us or less | extracted | 26.29 (tt) | 26.42 (tt) | +0.136 | 26.75 (ss) | 26.88 (ss) | +0.127 |
| noise | noise.input_nv_per_rthz | 80 nV/rtHz or less | extracted | 56.59 (tt) | 56.62 (tt) | +0.0293 | 60.04 (ff) | 60.03 (ff) | -0.0101 |
| supply_active | supply.active_ua | 450 uA or less | extracted | 373 (tt) | 373.6 (tt) | +0.61 | 373 (tt) | 373.6 (tt) | +0.61 |
| supply_off | supply.off_na | 200 nA or less | extracted | - | - | - | 35.06 (ff) | 36.66 (ff) | +1.59 |
| sequencer_leakage | supply.sequencer_leak_na | reported | extracted | - | - | - | 6.633 | 6.659 | - |
| stability_outer | stability.pm_outer_deg | 45 deg or more | extracted | 74.59 (tt) | 74.26 (tt) | -0.329 | 72.53 (ff) | 72.24 (ff) | -0.287 |
| stability_inner | stability.pm_inner_deg | 45 deg or more | extracted | 66.95 (tt) | 67.3 (tt) | +0.351 | 62.13 (ff) | 62.58 (ff) | +0.456 |
| startup_enable | startup.enable_us | 10 us or less | extracted | 0.2286 (tt) | 1.381 (tt) | +1.15 | 2.685 (ss) | 1.773 (ss) | -0.912 |
| startup_ramp | startup.ramp_us | 10 us or less | extracted | 0 (tt) | 0 (tt) | +0 | 0 (tt) | 0 (tt) | +0 |
| model_wakeup | model.wakeup_error_pct | -15 to 15 % | model against extracted | -13.44 (tt) | -11.4 (tt) | +2.04 | -30.38 (ff) | -25.35 (ff) | +5.03 |
| model_average_current | model.average_current_ua | reported | model against extracted | 1.118 | 1.119 | - | 0.9332 to 1.393 | 0.9284 to 1.398 | - |
| sequencer_bench | sequencer.failures | 0 or less | RTL with the model, gates | 0 (tt) | 0 (tt) | +0 | 0 (tt) | 0 (tt) | +0 |
| sequencer_reset | sequencer.reset_unknowns | 0 or less | RTL with the model, gates | 0 (tt) | 0 (tt) | +0 | 0 (tt) | 0 (tt) | +0 |
| flow_setup | flow.setup_slack_ns | 0 ns or more | routed sequencer | 797.1 (tt) | 797.1 (tt) | +0 | 797.1 (tt) | 797.1 (tt) | +0 |
| flow_hold | flow.hold_slack_ns | 0 ns or more | routed sequencer | 0.1923 (tt) | 0.1923 (tt) | +0 | 0.1923 (tt) | 0.1923 (tt) | +0 |
| flow_drc | flow.drc_violations | 0 or less | routed sequencer | 0 (tt) | 0 (tt) | +0 | 0 (tt) | 0 (tt) | +0 |
| drift | drift.offset_drift_uv_per_c | -5 to 5 uV/C | extracted | -0.04949 (tt sample 28) | -0.07602 (tt sample 2) | margin -0.0265 | -0.04949 (tt sample 28) | -0.07602 (tt sample 2) | margin -0.0265 |
| wakeup_g10 | wakeup_g10.settle_us | 20 us or less | extracted | 6.986 (tt) | 7.008 (tt) | +0.0216 | 7.053 (ss) | 7.081 (ss) | +0.028 |
| ready_settled | ready.worst_margin_us | 0 us or more | extracted | 0.5166 (tt ready_case=4) | 0.495 (tt ready_case=4) | -0.0216 | 0.4503 (ss ready_case=4) | 0.4223 (ss ready_case=4) | -0.028 |
| ready_settled_g100 | wakeup.ready_margin_us | 0 us or more | extracted | 2.218 (tt) | 2.082 (tt) | -0.136 | 1.752 (ss) | 1.625 (ss) | -0.127 |
| ready_settled_g10 | wakeup_g10.ready_margin_us | 0 us or more | extracted | 0.5166 (tt) | 0.495 (tt) | -0.0216 | 0.4502 (ss) | 0.4223 (ss) | -0.028 |
| ready_settled_g10_hot | wakeup_g10.ready_margin_us | 0 us or more | extracted | - | - | - | 0.3918 (ss temp=85) | 0.3625 (ss temp=85) | -0.0293 |
| noise_sample | noise.sample_uv | reported | extracted | 10.67 | 10.43 | - | 9.393 to 12.38 | 9.219 to 12.06 | - |
| noise_lf | noise.lf_uv | reported | extracted | 5.131 | 5.034 | - | 4.573 to 5.885 | 4.504 to 5.755 | - |
| noise_lf_chopped | noise.lf_chopped_uv | reported | extracted | 4.63 | 4.522 | - | 4.059 to 5.393 | 3.979 to 5.251 | - |
| gain_ratiometric_g10 | gain.error_ratio_g10_pct | -1 to 1 % | extracted | -0.3364 (tt sample 9) | -0.4328 (tt sample 23) | margin -0.0963 | -0.7425 (ss sample 9) | -0.8492 (ss sample 23) | margin -0.107 |
| gain_ratiometric_g100 | gain.error_ratio_g100_pct | -2 to 2 % | extracted | -1.255 (tt sample 20) | -1.005 (tt sample 23) | margin +0.25 | -1.551 (ss sample 20) | -1.379 (ss sample 23) | margin +0.172 |
| gain_mismatch_g10 | gain.error_g10_pct | -1 to 1 % | extracted | -0.3364 (tt sample 9) | -0.4328 (tt sample 23) | margin -0.0963 | -0.3364 (tt sample 9) | -0.4328 (tt sample 23) | margin -0.0963 |
| gain_mismatch_g100 | gain.error_g100_pct | -2 to 2 % | extracted | -1.255 (tt sample 20) | -1.005 (tt sample 23) | margin +0.25 | -1.255 (tt sample 20) | -1.005 (tt sample 23) | margin +0.25 |
| offset_chop1 | offset.input_offset_chop1_mv | -1.5 to 1.5 mV | extracted | -0.7626 (tt sample 19) | -0.6332 (tt sample 2) | margin +0.129 | -0.7698 (ss sample 19) | -0.6435 (ss sample 2) | margin +0.126 |
| offset_chopped | offset.chopped_uv | -50 to 50 uV | extracted | 9.636 (tt sample 10) | 6.178 (tt sample 19) | margin +3.46 | 12.07 (ss sample 10) | 7.508 (ss sample 19) | margin +4.56 |
| gain_error_g10_chop1 | gain.error_g10_pct | -1 to 1 % | extracted | -0.02097 (tt chop=1) | -0.02016 (tt chop=1) | +0.000811 | -0.1741 (ss chop=1) | -0.1724 (ss chop=1) | +0.00173 |
| gain_error_g100_chop1 | gain.error_g100_pct | -2 to 2 % | extracted | -0.5301 (tt chop=1) | -0.5276 (tt chop=1) | +0.00245 | -0.6605 (ss chop=1) | -0.6565 (ss chop=1) | +0.00399 |
| wakeup_chop1 | wakeup.settle_us | 40 us or less | extracted | - | - | - | 26.75 (ss chop=1) | 26.88 (ss chop=1) | +0.13 |
| ready_settled_g100_chop1 | wakeup.ready_margin_us | 0 us or more | extracted | - | - | - | 1.752 (ss chop=1) | 1.622 (ss chop=1) | -0.13 |
| function_chop1 | wakeup.ready_error_pct | -2 to 2 % | extracted | - | - | - | -0.7979 (ss chop=1) | -0.7993 (ss chop=1) | -0.0014 |
| stability | follower.pm_deg | 45 deg or more | op-amp alone | 61.86 (tt) | 62.63 (tt) | +0.775 | 56.54 (ff) | 57.5 (ff) | +0.958 |
| divider | divider.error_g100_pct | -2 to 2 % | gain network alone | -0.5944 (tt sample 21) | -0.7548 (tt sample 20) | margin -0.16 | -0.5944 (tt sample 21) | -0.7548 (tt sample 20) | margin -0.16 |
| hold | hold.error_pct | -1 to 1 % | hold alone | -0.06022 (tt) | -0.05954 (tt) | +0.000685 | -0.2212 (ss) | -0.2171 (ss) | +0.00412 |
| startup | startup.enable_us | 10 us or less | extracted | 0.2286 (tt) | 1.381 (tt) | +1.15 | 2.685 (ss) | 1.773 (ss) | -0.912 |
<!-- results table: end -->

### 2.1 The drawn blocks

Every leaf block is drawn by a short klayout.db script of its own in `scripts/layout/` (`make layout`), which places and wires devices that Magic draws with the kit's generators (`scripts/layout/CELL_devices.tcl`) or rows of gates drawn by the shared helpers of `scripts/layout/drawing.py`. Each block has a configuration of kind analog in `signoff/` that runs DRC in KLayout and Magic, LVS in netgen, extraction (capacitance only) and one locked row on the block alone, and the channel's configuration simulates all four extracted. The top levels, wb_channel and wetbridge, stay netlists. The drawn blocks are listed in the following table; sizes, areas and wiring capacitance come from the five `signoff run` of `make test`.

| Cell | Size | Area | Wiring capacitance | Layout |
|------|------|------|--------------------|--------|
| wb_mdoa (two in the channel) | 220.3 um by 116.0 um | 25,539 um2 | 4,340 fF | four input devices in one quad of isolated p-wells in a deep n-well (pair 1 top left and bottom right, pair 2 top right and bottom left), the mirror interdigitated ABBA five times, the cascode islands A B B A, four MIM capacitors and the zero resistor; left of the input array the sixteen CH1 switches in eight wells, one p-well and one n-well for each gate net and tied to it, in a quad that mirrors pair 1's switches onto pair 2's; CH2 beside the pair drains and CH3 at the left end of the mirror row, A B C D D C B A |
| wb_feedback | 107.0 um by 126.3 um | 13,515 um2 | 327 fF | the 50 units in five rows of ten between dummies, unit 1 at the centre with VCM on its own contact, units 2 to 10 around it with offsets that sum to zero in both axes, and the range gates in rings of their own beside the array |
| wb_hold | 33.4 um by 21.7 um | 724 um2 | 200 fF | the series NMOS in an isolated p-well in a deep n-well and the series PMOS in an n-well of its own, each with the two body ties that the netlist puts in its well, the rail ties in the substrate and in an n-well on AVDD, and the pull gate beside OUT |
| wb_bias | 49.5 um by 68.0 um | 3,365 um2 | 348 fF | seven l=60 resistor units side by side (RREF in the middle, RA0 to RA3 around it, a dummy at each end), the beta multiplier's NMOS fingers interdigitated with dummies, the PMOS mirror with each device once in each of two rows, and the switches and start-up branch from the generators |

`make test-layout` reads the built GDS of wb_mdoa and checks the centroids of every matched group and the source legs of the two pairs (`tests/layout/check_matching.py`). It also reads wb_feedback and checks the centroid of units 2 to 10 and of the whole string against unit 1 and the resistance of the links in series with unit 1 alone, computed from the drawn layers (`tests/layout/check_string.py`). That resistance is 0.286 Ohm from the VCM pin to unit 1 and 0 Ohm from unit 1 to where the range gates take T1, against a budget of 2 Ohm, since every ohm there costs about 0.09 % of gain at gain 100. The pictures below are written by `scripts/layout/plot_layout.py` from the built GDS (`make layout-picture`).

![wb_mdoa layout](doc/wb_mdoa_layout.png)

![wb_feedback layout](doc/wb_feedback_layout.png)

![wb_hold layout](doc/wb_hold_layout.png)

![wb_bias layout](doc/wb_bias_layout.png)

The locked row of each block alone is given below at each corner, schematic beside extracted. The extracted figures come from `signoff run signoff/CELL.toml` (logs in `build/signoff/CELL`), the schematic ones from `signoff sim signoff/CELL.toml BENCH --schematic --out build/signoff/schematic_CELL`, both on the sources of this commit.

| Figure | Limit | Corner | Schematic | Extracted | Change |
|--------|-------|--------|-----------|-----------|--------|
| follower.pm_deg (row stability) | 45 deg or more | tt | 61.86 | 62.63 | +0.77 |
| | | ss | 65.22 | 66.04 | +0.82 |
| | | ff | 56.54 | 57.50 | +0.96 |
| follower.ugf_mhz | reported | tt | 4.49 | 4.30 | -0.19 |
| | | ss | 3.92 | 3.76 | -0.16 |
| | | ff | 5.12 | 4.89 | -0.23 |
| divider.error_g100_pct, worst of 30 samples (rows divider and divider_extremes) | -2 to 2 % | tt | -0.594 | -0.755 | -0.161 |
| | | ss | -0.597 | -0.757 | -0.160 |
| | | ff | -0.592 | -0.754 | -0.162 |
| hold.error_pct (row hold) | -1 to 1 % | tt | -0.0602 | -0.0595 | +0.0007 |
| | | ss | -0.2212 | -0.2171 | +0.0041 |
| | | ff | -0.0348 | -0.0345 | +0.0003 |
| startup.enable_us (row startup) | 10 us or less | tt | 0.229 | 1.381 | +1.152 |
| | | ss | 2.685 | 1.773 | -0.912 |
| | | ff | 0.197 | 0.158 | -0.039 |

The follower is biased by the reference's schematic and loaded as XA is in the channel (`benches/follower.sp`). The wiring capacitance lowers its unity-gain frequency by about 4 % and, with it, raises the phase margin slightly; at ss the follower's 3.76 MHz is under the 4 MHz that the plan set as a design target (see the design notes, section 3). Against the op-amp before the choppers (3.93 MHz and 66.94 deg at ss, extracted), the switches cost about 4 % of the unity-gain frequency and under 1 deg of margin. The divider's mismatch samples are drawn apart in the two netlists, so its change is that of two different worst samples; without mismatch the capacitance-only extraction leaves the DC ratio as it is. The hold's extracted gate is drawn in 10 um fingers, which move its slope by under 0.01 %. The reference's start-up is loaded by the drawn op-amps in its own configuration, so its schematic run (`--schematic`) turns the op-amps to their schematic as well. With the choppers the start-up moved from 2.44, 3.15 and 1.67 us at tt, ss and ff on the extracted op-amp before them, and the schematic and extracted figures now differ by up to 1.15 us. The loads' followers now rest near 0.9 V in power-down through the junctions of the input chopper's wells (design notes, section 1.11); the waveform of the reference current in these runs was not examined.

### 2.2 Resistance of the wiring

Capacitance-only extraction is what signoff simulates. The figures of this section were made on the op-amp before the choppers were drawn, and `make gain-rc` was not run again on the op-amp with its switches. `make gain-rc` runs the gain bench with wb_mdoa and wb_feedback extracted with wire resistance as well (the hold and the reference extracted with capacitance only); its figures stand beside the capacitance-only ones below.

| Figure (nominal, no samples) | Corner | C only | R and C | Change |
|------------------------------|--------|--------|---------|--------|
| gain.error_g10_pct | tt | -0.0207 | -0.0673 | -0.0466 |
|  | ss | -0.1716 | -0.2212 | -0.0496 |
|  | ff | +0.0220 | -0.0213 | -0.0433 |
| gain.error_g100_pct | tt | -0.5354 | -0.7275 | -0.1921 |
|  | ss | -0.6585 | -0.8440 | -0.1855 |
|  | ff | -0.4729 | -0.6756 | -0.2027 |
| gain.error_ratio_g10_pct | ss | -0.3423 | -0.3924 | -0.0501 |
|  | ff | +0.1322 | +0.0894 | -0.0429 |
| gain.error_ratio_g100_pct | ss | -0.8119 | -0.9971 | -0.1852 |
|  | ff | -0.3668 | -0.5695 | -0.2027 |

The C-only figures are the nominal gain runs of `signoff run signoff/wetbridge.toml` (`build/signoff/wetbridge/spec/gain/CORNER/run.log`), the R and C figures come from `make gain-rc` (`build/signoff/gain_rc`), both on the sources of this commit. At tt the bridge's common mode is VCM, so the ratiometric case equals the plain one. Wire resistance costs about 0.05 % of gain at gain 10 and 0.19 % at gain 100. With the op-amp alone extracted with resistance, an earlier run of the same target gave about 0.06 % and 0.09 %, so the drawn string adds about 0.1 % at gain 100. The product check of the string's GDS computes 0.29 Ohm in series with unit 1 alone (about 0.03 %). The rest of the string's 0.1 % in this run, about 1.1 Ohm at unit 1 in Magic's extraction, was not traced to a link; it lies inside the 2 Ohm (0.18 %) that the links in series with unit 1 are budgeted. The R and C run has no mismatch samples; if the same shift applied to the worst samples of the ratiometric rows at ss (-0.72 % and -1.33 % on the C-only netlist), they would stay inside their limits by about 0.23 % and 0.48 %.

### 2.3 Crossings of the ranges

The benches of each block were run once at seven crossings of process, supply, temperature and passives (`make crossings`, outside CI), on the four extracted blocks and the final counts, with the op-amp as drawn before the choppers; the table is in `doc/crossings.rst`, written by `scripts/crossings_table.py`. The crossings were not run again with the choppers; the rows of the op-amp with its switches at the CI corners are in the results table above and in `doc/chopped_rows.md`. Every row holds at every crossing but one: the active current is 458.2 uA at ff, 85 C and 1.71 V, over the 450 uA that the specification sets at tt alone, and is listed there. The slowest wake-up is 27.44 us (gain 100, ff at 85 C and 1.89 V with high passives), the smallest READY margin 0.355 us (gain 10, the same crossing), the follower's smallest phase margin 55.3 deg (ss at -20 C with low passives), the divider's worst sample -0.764 % and the hold's worst slope -0.217 %. The sequencer's counts were checked again against these times by the formula in the RTL and did not change (design notes, section 3).

## 3 Pins

The pins of the top cell `wetbridge` are listed in the following table.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| AVDD  | supply    | Analog supply, 1.71 to 1.89 V |
| DVDD  | supply    | Sequencer supply, same rail as AVDD, kept apart so that its current can be measured |
| VSS   | ground    | Common ground and substrate |
| INP   | input     | Bridge output, 0.9 V common mode, full scale +-5 mV differential |
| INN   | input     | Bridge output |
| VCM   | input     | 0.9 V output reference, source of at most 50 Ohm while EN is high, sinks or sources up to 20 uA once OUT has settled and a pulse several times larger in the first microseconds after EN (datasheet section 4.5), may float while EN is low |
| OUT   | output    | VCM + G (INP - INN) into 5 pF parallel 100 kOhm to 0.9 V |
| EN    | input     | 1 = active, 0 = powered down, asynchronous |
| GAIN  | input     | 0 = gain 10, 1 = gain 100, asynchronous |
| CLK   | input     | 1 MHz |
| READY | output    | 1 = OUT is settled within 0.1 % |
| CHOP  | input     | Polarity of both input stages for the next burst, taken when EN rises and ignored while EN is high |

## 4 Use

The project needs these tools on the machine: ngspice 45, Yosys with read_slang built in, Icarus Verilog, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) with the sky130hd platform, Python 3.11 or later, GNU make, patch, GNU time, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the sign-off command of the project. `make datasheet` also needs matplotlib (3.11.2 was used), which nothing in CI imports. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failed item stands in `signoff/pending` with its reason, so the design is not signed off.

The two commands are listed in the following table. Both build what they need from source.

| Command     | What it does |
|-------------|--------------|
| `make`      | Synthesises the sequencer, draws the four analog blocks and simulates the whole IP waking up at gain 100 and +5 mV at tt, printing settle_us, ready_error_pct and ready_margin_us |
| `make test` | The CI job: unit tests of the netlist generator, the bench measurements, the sampled noise figures, the model bench, the flow's report reader, the datasheet's readers, the layout checks and the results-table writer, the Icarus smoke test on the RTL and on the gate netlist, the four layouts built from source and checked for matching, then `signoff run` on `signoff/wb_mdoa.toml`, `signoff/wb_feedback.toml`, `signoff/wb_hold.toml`, `signoff/wb_bias.toml` and `signoff/wetbridge.toml` (which runs the model bench, the sequencer benches and the stock flow among its benches), and the pending list |

Other targets serve the design and are not part of CI.

| Target              | What it does |
|---------------------|--------------|
| `make layout`       | Draws `build/layout/CELL.gds` for wb_mdoa, wb_feedback, wb_hold and wb_bias |
| `make test-layout`  | Tests of the matching check, the string check and the picture script, then both checks on the built GDS |
| `make check-string` | The string check alone on `build/layout/wb_feedback.gds`: centroids of the units and the links in series with unit 1 |
| `make layout-picture` | Writes `doc/CELL_layout.png` of each drawn block from the built GDS |
| `make crossings`    | The benches of each block at the seven crossings of `sweeps/corners.toml`, into `build/signoff/crossings` and `build/signoff/crossings_mdoa` |
| `make gain-rc`      | The gain bench with wb_mdoa and wb_feedback extracted with resistance and capacitance, into `build/signoff/gain_rc` |
| `make results-table` | Rewrites the results table of this README from `build/signoff/schematic` and `build/signoff/wetbridge` |
| `make sequencer-bench` | The self-checking testbench of the sequencer around the model and the reset test, printing failures and reset_unknowns |
| `make flow`         | The sequencer through the stock OpenROAD flow into `build/flow` (section 4.2) |
| `make model-bursts` | Average AVDD current of the model, with its tt parameters, at burst rates from 10 Hz to 1 kHz, and the offset that a host gets by averaging bursts of alternate CHOP |
| `make chop-rows`    | The channel's benches that CI runs only at CHOP = 0 (swing, CMRR, noise, stability, drift, both wake-ups, supply, start-up, ready and the model), run at CHOP = 1 on the four extracted blocks, with their table written to `doc/chopped_rows.md` (missed rows too, and `make chop-rows-table` writes it again from the last run) |
| `make chopper-switch` | On-resistance of one CH1 gate at ss, 1.71 V and -20 C over inputs of 0.8 to 1.0 V (`sweeps/chopper_switch.sp`) |
| `make datasheet`    | Runs the curves of `sweeps/datasheet.toml` at tt and writes the PNG files of `doc/` |

`signoff sim signoff/wetbridge.toml BENCH --corner tt` runs one bench at one corner while designing. The benches are plain ngspice decks in `benches/` and are listed in the following table. Each deck of the channel takes the parameter `chop`, the level of CHOP when EN rises (0 unless set), so `--at chop=1` runs it with both input stages turned over.

| Bench      | Analysis | Figures |
|------------|----------|---------|
| gain       | operating points at +-5 mV in both ranges with the bridge at VCM, again with the bridge's common mode at AVDD/2 (ratiometric), and the hold gate alone; `bridge_cm` moves the common mode | error_g10_pct, error_g100_pct, error_ratio_g10_pct, error_ratio_g100_pct, hold_ohm_085, hold_ohm_095, hold_ohm_110 |
| offset     | operating points at zero and +-5 mV, gain 100, at CHOP = 0 and again at CHOP = 1 in the same run, so both hold one mismatch draw, 30 mismatch samples | input_offset_mv, input_offset_chop1_mv, chopped_uv (the mean of the two) |
| swing      | DC sweep of the input from -7.8 to 7.8 mV at gain 100, 1.71 V | out_high_v, out_low_v |
| cmrr       | AC at 1 kHz, gain 10, common mode on both bridge ends, 30 samples | cmrr_db |
| noise      | .noise from 0.1 Hz to 100 MHz at 20 points a decade, gain 100, bridge arms included; `scripts/noise_bands.py` integrates the spectrum that the deck writes and the per-device noise of the same run | input_nv_per_rthz (at 1 kHz), sample_uv, lf_uv, lf_chopped_uv |
| drift      | offset at -20 and 85 C, 30 samples | offset_drift_uv_per_c |
| stability  | loop gain by Tian's method, outer loop in both ranges held and released, XB alone as a follower | pm_outer_deg, pm_inner_deg |
| wakeup     | whole IP with the sequencer's transistors and a kit inverter on READY, gain 100, +5 mV | settle_us, ready_error_pct, ready_margin_us, overshoot_v, overshoot_pct, release_us, ya_settle_us, pin_settle_us |
| wakeup_g10 | the same at gain 10 | the same |
| supply     | whole IP active, then powered down with the clock running and stopped | active_ua, off_na, sequencer_leak_na, sequencer_clocked_na, vcm_active_ua, vcm_off_na |
| startup    | two references loaded by two op-amps each, one from EN and one from a 10 us supply ramp with EN high | enable_us, ramp_us |
| ready      | whole IP, one case a run (`ready_case`): 1 -5 mV at gain 100, 2 -5 mV at gain 10, 3 gain 10 to 100, 4 gain 100 to 10, 5 supply ramp with EN high | margin_caseN, worst_margin_us, unsettled_cases |
| model      | command (`scripts/model_bench.py`): block decks of `benches/model/` (reference start-up, wake-up and slew of one op-amp loaded as XA and one as XB, loop gain loaded as XA and as XB, output resistance, operating points of the channel), the real-number model in Icarus with the sequencer's RTL, and the `wakeup` and `wakeup_g10` decks at the same corner | wakeup_error_pct, average_current_ua, and each time and error |
| sequencer  | command (`make -s sequencer-bench`), no corner: `tests/rtl/wb_sequencer_check_tb.sv` around the model and `tests/rtl/wb_sequencer_reset_tb.sv` on the RTL and the gate netlist | failures, reset_unknowns |
| flow       | command (`make -s flow` and `scripts/flow_figures.py`), no corner: the stock flow's routed sequencer | setup_slack_ns, hold_slack_ns, drc_violations |
| follower   | (`signoff/wb_mdoa.toml`) one op-amp as a unity-gain follower, loaded as XA | pm_deg, ugf_mhz |
| divider    | (`signoff/wb_feedback.toml`) the string at gain 100 with TOP at 0.4 and 1.4 V, FB loaded by one input device of XB, 30 mismatch samples | error_g100_pct |
| hold       | (`signoff/wb_hold.toml`) DC sweep of IN from 0.25 to 1.55 V in 10 mV steps into the pin load, series gate connected | error_pct, hold_ohm_085, hold_ohm_095, hold_ohm_110 |
| startup    | (`signoff/wb_bias.toml`) the same deck as the channel's, with the reference drawn and loaded by the drawn op-amps | enable_us, ramp_us |

sample_uv is the noise that one sample of OUT holds, referred to the input: the output noise integrated from 0.1 Hz to 100 MHz, over the gain at 10 Hz. lf_uv is the input noise from 0.1 to 10 Hz of samples taken at 100 bursts a second: the spectrum in that band plus every image of the band at multiples of 100 Hz, which the sampling folds into it. lf_chopped_uv is the same band for the host's average of two bursts 10 ms apart with CHOP alternating, one average a pair: the first-stage devices of both op-amps (the pairs and the mirror, found in the per-device noise of the same run) are weighted by sin²(pi f T) and every other source by cos²(pi f T), and the images of the band at multiples of 50 Hz are folded in. The three are estimates from .noise, because ngspice's devices make no noise in a transient.

Settling is the last exit of OUT from a band of 0.1 % of its step from VCM to its final value, counted from EN; it is written once in `benches/wb_settling.ctl` and included by the decks. ready_margin_us is the time from that exit to the rise of READY, so a negative margin means READY rose on an unsettled output. overshoot_v is the peak of OUT beyond its final value after CONNECT. release_us, ya_settle_us and pin_settle_us are the times from which the sequencer's counts are set: the reset released after EN, YA inside 0.1 % of its value in the last microsecond before PULL falls, and OUT inside 0.1 % after CONNECT. The rows ready_settled, ready_settled_g100, ready_settled_g10 and ready_settled_g10_hot of `signoff/wetbridge.toml` hold every margin at zero or more.

### 4.1 Real-number model

The model in `model/` is written as the channel's equations: each op-amp is an integrator of its two input differences with a second pole, limited by its slew rates and the rails, XA drives YA through its output resistance, the string sets beta = 2 / (G (1 + e)) with the measured gain error e, the hold is the pin's capacitance between the series gate, the pull gate and the 100 kOhm load, and the reference raises BIASOK and wakes the op-amps after measured delays. The AVDD current takes its measured value in each state (off, waking with the pin held, active). The model steps every 2 ns while EN is high and rests while it is low, and runs in Icarus with the RTL of the sequencer (`wetbridge_model`).

The `model` bench takes every parameter from block decks that it runs at the corner under test through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, never from the whole-channel run: the gain-bandwidth at 100 kHz and the phase margin of each op-amp as a follower loaded as XA and as XB, its wake-up, start level and slew rates from the reference's start-up, XA's output resistance under a load step, and operating points of the channel for the gain errors, offset, gate resistances and currents. It then runs the `wakeup` and `wakeup_g10` decks itself and prints the model's error on EN to YA within 0.1 % and on EN to OUT within 0.1 % in both ranges; wakeup_error_pct is the one of largest size. The same run drives one second of 100 Hz bursts, each held until one clock after READY, and prints the average AVDD current.

### 4.2 Sequencer flow

`make flow` takes the sequencer through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd) with the settings in `flow/`. Yosys reads the SystemVerilog through its slang frontend, the cells are placed in a 50 um by 50 um die, and the 1 MHz clock is timed at the kit's ss_100C_1v60 and ff_n40C_1v95 libraries with a 5 % early and late derate set in `flow/constraint.sdc`. The flow takes about 90 s on two threads, writes only under `build/flow/` and runs again only when the RTL or a setting changes. `scripts/flow_figures.py` reads the flow's own reports of the routed design and prints the worst setup and hold slack over both corners and the detailed router's violation count; it fails on a missing or garbled report. The flow extracts one set of nominal wire parasitics for both corners.

## 5 Repository

The sources are arranged as follows.

| Folder            | Content |
|-------------------|---------|
| `spice/`          | One hand-written subcircuit a block: wb_bias, wb_mdoa, wb_feedback, wb_hold, wb_channel and the top level wetbridge |
| `rtl/`            | wb_sequencer.sv, the wake-up sequencer, with its counts set by formula from measured times |
| `model/`          | The real-number SystemVerilog model, one module a block, and `files.f`, which lists it with the RTL |
| `flow/`           | Settings, constraints and hooks of the stock OpenROAD flow of the sequencer |
| `scripts/`        | Yosys script, the generator that turns the gate netlist into a SPICE subcircuit of kit cells, the model bench, the flow script and its report reader, the results-table writer and the datasheet's plot script |
| `scripts/layout/` | The layout script of each drawn block with the Magic script of its kit devices, the shared layers and drawing helpers (`drawing.py`), and the picture script |
| `benches/`        | ngspice decks, the shared wake-up body, the settling, overshoot and phase-margin measurements, the bridge, load and control fixtures, the model's block decks and testbench (`model/`) and the decks of the datasheet's curves (`datasheet/`) |
| `signoff/`        | Sign-off configurations of the channel and of each drawn block, the locked limits and the pending list |
| `sweeps/`         | Configurations of the runs outside CI: the crossings of the ranges, the resistance-extracted gain run and the datasheet's curves |
| `tests/`          | Icarus smoke test, self-checking testbench and reset test of the sequencer (`rtl/`), unit tests of the generator (`sequencer/`), of the bench measurements (`benches/`), of the model bench (`model/`), of the flow's report reader (`flow/`), of the layout checks (`layout/`) and of the results table and the datasheet's readers (`doc/`), the test inputs the project writes (`cases/`) and the planted faults (`faults/`) |
| `doc/`            | Datasheet with its curves, design review table, design notes, the crossings table and the layout picture |

The sequencer netlist `build/sequencer/wb_sequencer.spice` and the layouts `build/layout/*.gds` are generated by `make sequencer` and `make layout` and are not committed.

## 6 Status

The CI job is `.ci/run`, which installs what it uses, checks the tools, builds the sequencer and the four layouts from source and calls `make test`. On a fresh clone of commit cd45bd6 with an empty HOME on this machine's 8 cores, `.ci/run` passed (exit 0) in 2196 s (36.6 minutes), over the 30 minutes that CI is aimed at; `make test` took 2193 s. The four block configurations took about a minute together, the rows of `signoff run signoff/wetbridge.toml` took 1748 s and its four faults 352 s. The longest runs were the `swing` bench's DC sweep at ss, ff and tt (534, 534 and 478 s), the `supply` bench at tt and ff (456 and 431 s), the `model` bench at tt and ss (377 and 350 s, each running seven ngspice decks, three at a time, and the model) and the `ready` bench's cases 4 and 3 at ss (350 and 344 s). Run times are read from the times of each run's deck and log in that clone's `build/signoff/wetbridge/spec`. Its 721 values of the channel equal those of the run of the same circuits in the work tree from which the results table was written. The stock flow of the sequencer ran once inside the `flow` bench. Before the choppers the same job passed in 1204 s and 1425 s (commits 09ecae2 and 365ffed); the chopper switches are 104 of the 226 extracted devices of each op-amp, and every channel bench simulates both op-amps extracted (design notes, section 1.11). The CI time stands in `signoff/pending`.

`signoff run` ends SIGNOFF PASS on the four block configurations: `signoff/wb_mdoa.toml`, `signoff/wb_feedback.toml`, `signoff/wb_hold.toml` and `signoff/wb_bias.toml` each pass DRC in KLayout and Magic, LVS in netgen, extraction and the block's own row at tt, ss and ff, and the op-amp's planted layout fault is caught. `signoff run signoff/wetbridge.toml` ends SIGNOFF OPEN, which is not a sign-off: every row but one is met at each of its corners with all four blocks extracted, the rows at CHOP = 1 among them, and the model's wake-up misses the 15 % of the specification at ff (-25.35 %, and -11.40 % at tt and +3.29 % at ss). That row was met before the choppers were drawn (-5.3 to +4.3 %); it stands in `signoff/pending` with its best figure and three recorded attempts (design notes, sections 1.11 and 2). The sequencer's testbench counts no failure in 1447 checks, the reset test finds no unknown output, and the routed sequencer has 797.1 ns of setup slack, 0.19 ns of hold slack and no router violation. `signoff/pending` holds three rows: the model's wake-up, the CI time, and the macro, which is not built yet.

The planted faults of `signoff/wetbridge.toml` are listed in the following table, each with the row that catches it.

| Fault | Slip | Caught by |
|-------|------|-----------|
| gain10_tap_one_unit_high | the gain-10 range gates take the string one unit above tap T10, in the string's netlist and layout script alike | gain_error_g10 |
| nmos_taps_swapped | the NMOS row of the range gates takes the two taps the wrong way round, in the string's netlist and layout script alike, so both taps reach FB in either range | gain_error_g100 |
| connect_on_pull_count | CONNECT is compared against the PULL count, so the pull gate and the series gate switch on one edge | sequencer_bench |
| mirror_never_exchanged | the two cross switches of CH3 take their sources from the wrong cascode line, in the op-amp's netlist and layout script alike, so each mirror drain keeps its own cascode at both levels of CHOP and the mirror's mismatch keeps one sign in both bursts | offset_chopped (689.5 uV at ss, 69 of the 90 samples outside 50 uV) |

The three circuit faults patch a netlist and its layout script together, and their build (`make layout`) redraws the block, so the channel simulates the faulty block as extracted and LVS still matches. The second fault moves parameters of the model: in a patched copy, the gain errors that the `model` bench reads from its operating points at tt went from -0.02 % to +686 % at gain 10 and from -0.54 % to -56.6 % at gain 100 (`signoff sim signoff/wetbridge.toml model --corner tt`, outside CI), and the bench then stopped, because the transistors' gain-10 wake-up never settled. CI catches the fault by the gain row alone, whose bench is an operating point.
