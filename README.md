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

RESULTS_TABLE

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

USE_SECTION
