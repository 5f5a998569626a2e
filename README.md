# wetbridge

wetbridge is a duty-cycled instrumentation amplifier for a resistive strain-gauge bridge on a wearable patch, built in SKY130 at transistor level. It wakes from EN to an output settled within 0.1 % in 40 us or less, amplifies the bridge by 10 or 100 (pin GAIN) and is powered down between bursts of bridge excitation. It runs from 1.71 to 1.89 V over -20 to 85 C.

The channel is two identical multi-differential op-amps (MDOAs) with mutual offset compensation. Each MDOA sums two NMOS input pairs into one wide-swing cascoded PMOS mirror and drives a Miller-compensated PMOS common-source stage. XA takes the bridge on its first pair and the loop on its second; XB, a unity follower on its second pair, takes the bridge in the opposite sense. Systematic offset and common-mode error of the two cells cancel at the output, so common-mode rejection rests on pair matching and on no resistor ratio. A res_high_po string sets the gain, with range gates outside the gain path, and a body-switched hold gate keeps OUT at VCM while the loop settles closed. A beta-multiplier reference biases both cells, and a SystemVerilog sequencer on DVDD counts clock cycles after EN before it releases the hold and raises READY.

## 1 Block diagram

The signal path and the controls are drawn below.

```
 EN ──► wb_bias ──NBIAS, PCAS, PDN──► XA, XB
                └─BIASOK──────────────────────► wb_sequencer ◄── CLK, EN, GAIN
 INP, INN ──► XA.P1/N1 and XB.N1/P1                   │
 XA.YA ──► wb_feedback (50 units, taps 1 and 10) ──FB──► XB.P2
 XB.YB ──► XB.N2 and XA.N2                            │ PULL, CONNECT, G100
 XA.YA ──► wb_hold (series gate, pull to VCM) ──► OUT ◄┘ READY ──►
```

With vd = INP - INN and beta = 0.2 or 0.02, OUT - VCM = (2 vd + E_A - E_B) / beta, where E_A and E_B are the input-referred errors of the two cells.

## 2 Results

Every figure below comes from the schematic netlists of the blocks (with junction areas and estimated wire capacitance) and the kit's transistor netlist of the synthesised sequencer. None comes from an extracted layout or from the model, which are not built yet. Each figure was made by `signoff sim signoff/wetbridge.toml BENCH --corner C` on the bench named in the figure column, with `--samples 30` for mismatch rows and `--at vdd=1.71` for the swing rows, on the sources of this commit. The worst corner is the worse of ss (1.71 V, -20 C, high R and C) and ff (1.89 V, 85 C, low R and C) against the limit. The same rows are judged by `signoff run` in CI, where the mismatch rows without a corner list (drift and the two gain-mismatch rows) run at tt alone, so their ss and ff figures below come only from `signoff sim`.

| Row | Figure | Limit | tt | Worst corner | Note |
|-----|--------|-------|----|--------------|------|
| function_typ | wakeup.ready_error_pct | -2 to 2 % | -0.65 | - | tt only |
| function | wakeup.ready_error_pct | -2 to 2 % | -0.65 | -0.73 (ss) |  |
| gain_error_g10 | gain.error_g10_pct | -1 to 1 % | -0.013 | -0.140 (ss) | extracted row, judged on the schematic |
| gain_error_g100 | gain.error_g100_pct | -2 to 2 % | -0.518 | -0.593 (ss) | extracted row, judged on the schematic |
| offset | offset.input_offset_mv | -1.5 to 1.5 mV | 0.586 (sigma 0.288) | 0.594 (ss) | worst of 30 samples |
| swing_high | swing.out_high_v | 1.55 V or more | 1.586 | 1.571 (ff) | at 1.71 V |
| swing_low | swing.out_low_v | 0.25 V or less | 0.185 | 0.219 (ff) | at 1.71 V |
| cmrr | cmrr.cmrr_db | 66 dB or more | 92.8 | 91.9 (ss) | worst of 30 samples |
| wakeup | wakeup.settle_us | 40 us or less | 21.15 | 21.62 (ss) | extracted row, judged on the schematic |
| noise | noise.input_nv_per_rthz | 80 nV/rtHz or less | 56.6 | 60.1 (ff) | from .noise |
| supply_active | supply.active_ua | 450 uA or less | 377.4 | - | tt only |
| supply_off | supply.off_na | 200 nA or less | - | 5.77 (ff) | ff only |
| sequencer_leakage | supply.sequencer_leak_na | reported | 0.70 | 6.11 (ff) | stretch, clock stopped |
| stability_outer | stability.pm_outer_deg | 45 deg or more | 73.1 | 70.9 (ff) |  |
| stability_inner | stability.pm_inner_deg | 45 deg or more | 74.0 | 68.8 (ff) |  |
| startup_enable | startup.enable_us | 10 us or less | 1.44 | 1.64 (ss) |  |
| startup_ramp | startup.ramp_us | 10 us or less | 0 | 0.79 (ss) | 0 where the current is in its band before AVDD reaches 90 % |
| model_wakeup | model.wakeup_error_pct | -15 to 15 % | not built | not built | pending |
| model_average_current | model.average_current_ua | reported | not built | not built | stretch, pending |
| sequencer_bench | sequencer.failures | 0 | not built | - | pending |
| sequencer_reset | sequencer.reset_unknowns | 0 | not built | - | pending |
| flow_setup | flow.setup_slack_ns | 0 ns or more | not built | - | pending |
| flow_hold | flow.hold_slack_ns | 0 ns or more | not built | - | pending |
| flow_drc | flow.drc_violations | 0 | not built | - | pending |
| drift | drift.offset_drift_uv_per_c | -5 to 5 uV/C | 0.067 | 0.083 (ss) | stretch, worst of 30 samples |
| wakeup_g10 | wakeup_g10.settle_us | 20 us or less | 4.95 | 5.03 (ss) | stretch |
| ready_settled | ready.worst_margin_us | 0 us or more | 1.55 | 1.47 (ss) | project row, five whole-IP cases |
| ready_settled_g100 | wakeup.ready_margin_us | 0 us or more | 3.36 | 2.88 (ss) | project row |
| ready_settled_g10 | wakeup_g10.ready_margin_us | 0 us or more | 1.55 | 1.47 (ss) | project row |
| gain_mismatch_g10 | gain.error_g10_pct | -1 to 1 % | -0.401 | -0.593 (ss) | project stretch row, worst of 30 samples |
| gain_mismatch_g100 | gain.error_g100_pct | -2 to 2 % | -1.373 | -1.514 (ss) | project stretch row, worst of 30 samples |

## 3 Pins

The pins of the top cell `wetbridge` are listed in the following table.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| AVDD  | supply    | Analog supply, 1.71 to 1.89 V |
| DVDD  | supply    | Sequencer supply, same rail as AVDD, kept apart so that its current can be measured |
| VSS   | ground    | Common ground and substrate |
| INP   | input     | Bridge output, 0.9 V common mode, full scale +-5 mV differential |
| INN   | input     | Bridge output |
| VCM   | input     | 0.9 V output reference, source of at most 50 Ohm while EN is high, sinks or sources up to 20 uA, may float while EN is low |
| OUT   | output    | VCM + G (INP - INN) into 5 pF parallel 100 kOhm to 0.9 V |
| EN    | input     | 1 = active, 0 = powered down, asynchronous |
| GAIN  | input     | 0 = gain 10, 1 = gain 100, asynchronous |
| CLK   | input     | 1 MHz |
| READY | output    | 1 = OUT is settled within 0.1 % |

## 4 Use

The project needs these tools on the machine: ngspice 45, Yosys with read_slang built in, Icarus Verilog, Python 3, GNU make, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the sign-off command of the project. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failed item stands in `signoff/pending` with its reason, so the design is not signed off.

The two commands are listed in the following table. Both build what they need from source.

| Command     | What it does |
|-------------|--------------|
| `make`      | Synthesises the sequencer, builds its transistor netlist and simulates the whole IP waking up at gain 100 and +5 mV at tt, printing settle_us, ready_error_pct and ready_margin_us |
| `make test` | The CI job: unit tests of the netlist generator, the Icarus smoke test on the RTL and on the gate netlist, then `signoff run signoff/wetbridge.toml` at tt, ss and ff, and the pending list |

`signoff sim signoff/wetbridge.toml BENCH --corner tt` runs one bench at one corner while designing. The benches are plain ngspice decks in `benches/` and are listed in the following table.

| Bench      | Analysis | Figures |
|------------|----------|---------|
| gain       | operating points at +-5 mV in both ranges, and the hold gate alone | error_g10_pct, error_g100_pct, hold_ohm_085, hold_ohm_095, hold_ohm_110 |
| offset     | operating points at zero and +-5 mV, gain 100, 30 mismatch samples | input_offset_mv |
| swing      | DC sweep of the input at gain 100, 1.71 V | out_high_v, out_low_v |
| cmrr       | AC at 1 kHz, gain 10, common mode on both bridge ends, 30 samples | cmrr_db |
| noise      | .noise at 1 kHz, gain 100, bridge arms included | input_nv_per_rthz |
| drift      | offset at -20 and 85 C, 30 samples | offset_drift_uv_per_c |
| stability  | loop gain by Tian's method, outer loop in both ranges held and released, XB alone as a follower | pm_outer_deg, pm_inner_deg |
| wakeup     | whole IP with the sequencer's transistors, gain 100, +5 mV | settle_us, ready_error_pct, ready_margin_us |
| wakeup_g10 | the same at gain 10 | settle_us, ready_error_pct, ready_margin_us |
| supply     | whole IP active, then powered down with the clock running and stopped | active_ua, off_na, sequencer_leak_na, sequencer_clocked_na, vcm_active_ua, vcm_off_na |
| startup    | two references loaded by two op-amps each, one from EN and one from a 10 us supply ramp with EN high | enable_us, ramp_us |
| ready      | whole IP: -5 mV in each range, a range change each way, a supply ramp with EN high | worst_margin_us, unsettled_cases |

Settling is the last exit of OUT from a band of 0.1 % of its step from VCM to its final value, counted from EN. ready_margin_us is the time from that exit to the rise of READY, so a negative margin means READY rose on an unsettled output. The rows ready_settled, ready_settled_g100 and ready_settled_g10 of `signoff/wetbridge.toml` hold every margin at zero or more.

## 5 Repository

The sources are arranged as follows.

| Folder      | Content |
|-------------|---------|
| `spice/`    | One hand-written subcircuit a block: wb_bias, wb_mdoa, wb_feedback, wb_hold, wb_channel and the top level wetbridge |
| `rtl/`      | wb_sequencer.sv, the wake-up sequencer |
| `scripts/`  | Yosys script and the generator that turns the gate netlist into a SPICE subcircuit of kit cells |
| `benches/`  | ngspice decks and the shared bridge, load and control fixtures |
| `signoff/`  | Sign-off configuration, the locked limits and the pending list |
| `tests/`    | Icarus smoke test of the sequencer and unit tests of the generator |
| `doc/`      | Design review table and design notes |

The sequencer netlist `build/sequencer/wb_sequencer.spice` is generated by `make sequencer` and is not committed.

## 6 Status

`.ci/run` passed on a fresh clone of commit dfcbedd with an empty HOME on this machine's 8 cores, and its `make test` took 615 s. The longest bench run is `ready` with pair 1 at tt (two whole-IP transients of 90 us and 85 us), which took 293 s of CPU time when run again alone with `/usr/bin/time`. `signoff run signoff/wetbridge.toml` ends SIGNOFF OPEN: every row whose bench exists is met at tt, ss and ff on the schematic, and every part not yet built stands in `signoff/pending` with its reason. The parts still to come are the real-number model, the sequencer's self-checking bench and reset test, the OpenROAD flow of the sequencer, the layout and extraction of both op-amps, the planted faults, the runs at the crossings of the ranges and the datasheet.
