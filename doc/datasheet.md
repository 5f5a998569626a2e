# wetbridge datasheet

## 1 Description

wetbridge is a duty-cycled instrumentation amplifier for a resistive strain-gauge bridge, built in SKY130 at transistor level for a wearable patch that reads respiration or pulse. It is powered down between short bursts of bridge excitation, wakes from EN to an output settled within 0.1 % in 26.9 us or less at gain 100, and amplifies the bridge by 10 or 100 as pin GAIN selects. It runs from 1.71 to 1.89 V over -20 to 85 C and draws 374 uA at the typical corner while active.

The channel is two identical multi-differential op-amps with mutual offset compensation, a res_high_po feedback string with range gates outside the gain path, a body-switched output hold, and a beta-multiplier reference. A SystemVerilog sequencer counts cycles of a 1 MHz clock after EN, releases the hold and raises READY.

## 2 Pins

The pins of the top cell `wetbridge` are listed in the following table.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| AVDD  | supply    | Analog supply, 1.71 to 1.89 V |
| DVDD  | supply    | Sequencer supply, the same rail as AVDD, kept apart so that its current can be measured |
| VSS   | ground    | Common ground and substrate |
| INP   | input     | Bridge output, 0.9 V common mode, full scale +-5 mV differential |
| INN   | input     | Bridge output |
| VCM   | input     | 0.9 V output reference, source of 50 Ohm or less while EN is high, sinks or sources up to 20 uA once OUT has settled and a pulse several times larger in the first microseconds after EN (section 4.5), may float while EN is low |
| OUT   | output    | VCM + G (INP - INN) into 5 pF parallel 100 kOhm to 0.9 V |
| EN    | input     | 1 = active, 0 = powered down, asynchronous |
| GAIN  | input     | 0 = gain 10, 1 = gain 100, asynchronous |
| CLK   | input     | 1 MHz |
| READY | output    | 1 = OUT is settled within 0.1 % |
| CHOP  | input     | Polarity of both input stages for the next burst, taken when EN rises and ignored while EN is high |

## 3 Block diagram

The signal path and the controls are drawn below. With vd = INP - INN and beta = 0.2 or 0.02, OUT - VCM = 2 vd / beta, so the gain is 10 or 100.

```
 EN ──► wb_bias ──NBIAS, PCAS, PDN──► XA, XB
                └─BIASOK──────────────────────► wb_sequencer ◄── CLK, EN, GAIN, CHOP
 XA, XB ◄── CHOPQ, CHOPQ_N (latched while EN is low) ──┤
 INP, INN ──► XA.P1/N1 and XB.N1/P1                   │
 XA.YA ──► wb_feedback (50 units, taps 1 and 10) ──FB──► XB.P2
 XB.YB ──► XB.N2 and XA.N2                            │ PULL, CONNECT, G100
 XA.YA ──► wb_hold (series gate, pull to VCM) ──► OUT ◄┘ READY ──►
```

## 4 Usage

### 4.1 Supplies and power-up

AVDD and DVDD are one 1.71 to 1.89 V rail, brought out on two pins so that the sequencer's current can be measured apart from the analog current, and must rise together. EN may already be high while the supplies ramp only when both rise from 0 V to their final value in 10 us or less, the ramp that the `ready` bench covers at gain 100 and tt, ss and ff (case 5). The sequencer is held in reset until the reference asserts its internal BIASOK, and its fixed count of clock cycles starts there, but BIASOK asserts well below 1.71 V. With a slower ramp the count can end before the op-amps have settled on the final rail, so READY can rise before OUT has settled, as a 100 us ramp with EN high does. When the supplies rise more slowly than in 10 us, EN must therefore rise only after AVDD is within 1.71 to 1.89 V.

### 4.2 EN and the wake-up sequence

EN is asynchronous. When it rises, the reference starts and asserts BIASOK, and the sequencer leaves reset through a two-stage synchroniser on CLK, about 1.5 us after EN. It then counts clock cycles. While it counts, OUT is held at VCM by the pull gate and the amplifier settles behind the open series gate. The pull gate is released one cycle before the series gate closes, so the two never conduct together, and READY rises once OUT has had time to settle within 0.1 %. The counts, in clock cycles after the reset is released, are listed in the following table.

| Event                                | Gain 10  | Gain 100 |
|--------------------------------------|----------|----------|
| PULL falls (OUT released from VCM)   | cycle 4  | cycle 21 |
| CONNECT rises (series gate closed)   | cycle 5  | cycle 22 |
| READY rises                          | cycle 6  | cycle 27 |

From EN to READY this is about 7.5 us at gain 10 and 28.5 us at gain 100. Just after CONNECT, OUT overshoots its final value by about 0.11 V at gain 100, so it must not be used before READY.

When EN falls, the sequencer is reset asynchronously: READY falls at once, the series gate opens, the pull gate ties OUT to VCM, and the channel and the reference are powered down. The benches excite the bridge at the instant that EN rises. READY counts from EN and does not sense the bridge, so excitation applied later than EN is not covered by the wake-up figures.

### 4.3 Clock

CLK is 1 MHz. Every wait of the sequencer is a whole number of clock cycles, so a slower clock lengthens the wake-up in proportion and keeps the settling margin, while a faster clock shortens the waits and is not covered. The clock must run from EN rising until READY, and again whenever GAIN changes while EN is high. After READY the counter's clock is gated off but the synchronisers still run, and no bench stops CLK while EN is high, so CLK should run for the whole of each burst. While EN is low the clock may run or stop.

### 4.4 GAIN

GAIN is synchronised by two flip-flops on CLK. It may be set before EN rises, and the wake-up then proceeds in the selected range. A change while EN is high restarts the sequence: on the third rising clock edge after the change READY falls, the range gates switch, the series gate opens and OUT is pulled to VCM again. The counts of the new range then run from zero. Both directions are covered (`ready` bench, cases 3 and 4).

### 4.5 VCM

VCM sets the rest value of OUT. It must be driven at 0.9 V from a source of 50 Ohm or less while EN is high. Once OUT has settled, VCM sinks or sources up to 20 uA. In the first microseconds after EN, as the op-amps turn on, it carries a pulse several times larger through the junctions of the input chopper's wells, which are tied to the gate nets, so a source that limits its current at 20 uA lets VCM dip then. The wake-up figures assume that VCM is already at 0.9 V when EN rises. While EN is low VCM may float, and OUT floats with it through the pull gate.

### 4.6 Sampling OUT

OUT may be sampled from the rising edge of READY until EN falls or GAIN changes. In every benched case READY rises after OUT has entered its 0.1 % band, with a margin of 0.355 us or more over the corners and the crossings of the ranges (section 5.3). These figures hold for the specified load of 5 pF parallel 100 kOhm to 0.9 V. The charge drawn by a sampling capacitor beyond that load is not covered and must be allowed for by the host.

### 4.7 CHOP and the chopped mode

CHOP sets the polarity of the input stages of both op-amps for the next burst. The sequencer's latch follows CHOP while EN is low and holds it from the rising edge of EN, so CHOP must be settled before EN rises, and a change of CHOP while EN is high moves nothing until the next burst (`sequencer` row: the testbench changes CHOP four times in each burst and fails on any move of an output). At either level the signal keeps its sign, and each row of the specification gives the same verdict with CHOP at 0 and at 1 (section 5.7): all are met but the model's wake-up, which misses at ff at both levels.

A host that wants the chopped mode alternates CHOP from one burst to the next and averages each pair of samples, OUT(CHOP = 0) and OUT(CHOP = 1). Each op-amp's random error changes sign with CHOP, so the average removes the random offset of the input stages, its drift, and their 1/f noise in the band of 0.1 to 10 Hz. It leaves the broadband noise that each sample holds (section 5.6) and the errors of the devices that the choppers do not exchange: the cascodes, the second stage and the switches. A host that does not chop ties CHOP to either level.

## 5 Electrical characteristics

### 5.1 Conditions and sources

Every figure below comes from ngspice 45 on the kit's models at three corners: tt (1.8 V, 25 C), ss with high resistors and capacitors (1.71 V, -20 C) and ff with low resistors and capacitors (1.89 V, 85 C). Unless a row says otherwise, the figures are from `signoff run signoff/wetbridge.toml`, run by `make test` on the sources of this commit, in which all four analog blocks (both op-amps, the string, the hold and the reference) are simulated as Magic extracts them from their layouts (capacitance only), and the top levels and the sequencer's kit cells are their SPICE netlists. This view is called "extracted" below. Mismatch rows take the worst of 30 fixed-seed samples. "Model" marks a figure of the real-number model, and "crossings" a figure of `make crossings` (doc/crossings.rst), which ran each block's bench at seven crossings of process, supply, temperature and passives on the four extracted blocks.

### 5.2 Characteristics

The characteristics are listed in the following table. Minimum and maximum are over tt, ss and ff, or over the mismatch samples where the row says so, and typical is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source, view |
|-----------|------------|-----|-----|-----|------|--------------|
| Gain error, gain 10 | DC, +-5 mV, CHOP = 0 or 1 | -0.172 | -0.020 | +0.024 | % | `gain`, extracted |
| Gain error, gain 100 | DC, +-5 mV, CHOP = 0 or 1 | -0.657 | -0.528 | -0.448 | % | `gain`, extracted |
| Gain error, gain 10, ratiometric bridge | bridge common mode AVDD/2, 30 samples a corner | -0.849 | | +0.409 | % | `gain`, extracted |
| Gain error, gain 100, ratiometric bridge | bridge common mode AVDD/2, 30 samples a corner | -1.379 | | +0.159 | % | `gain`, extracted |
| Input offset, untrimmed | gain 100, CHOP = 0, 30 samples a corner | -0.600 | | +0.651 | mV | `offset`, extracted |
| Input offset, untrimmed | gain 100, CHOP = 1, the same samples | -0.644 | | +0.610 | mV | `offset`, extracted |
| Input offset, average of CHOP = 0 and 1 | gain 100, the same samples | -5.7 | | +7.5 | uV | `offset`, extracted |
| Offset drift | -20 to 85 C, 30 samples at tt | -0.076 | | +0.046 | uV/C | `drift`, extracted |
| CMRR at 1 kHz | gain 10, 30 samples a corner | 98.8 | | 121.1 | dB | `cmrr`, extracted |
| Input noise at 1 kHz | gain 100, .noise | 54.0 | 56.6 | 60.0 | nV/rtHz | `noise`, extracted |
| Noise of one sample | gain 100, 0.1 Hz to 100 MHz, input-referred, estimate from .noise | 9.22 | 10.43 | 12.06 | uV rms | `noise`, extracted |
| Noise from 0.1 to 10 Hz at 100 bursts a second | folded share included, estimate from .noise | 4.50 | 5.03 | 5.75 | uV rms | `noise`, extracted |
| Output swing, high | gain 100, full scale and worst offset, AVDD 1.71 V, incremental gain 98 or more | 1.566 | 1.580 | 1.590 | V | `swing`, extracted |
| Output swing, low | the same | 0.165 | 0.185 | 0.220 | V | `swing`, extracted |
| Wake-up, gain 100 | EN to OUT within 0.1 %, +5 mV | 25.86 | 26.42 | 26.88 | us | `wakeup`, extracted |
| Wake-up, gain 100, CHOP = 1 | the same, ss | | | 26.88 | us | `wakeup`, extracted |
| Wake-up, gain 10 | EN to OUT within 0.1 %, +5 mV | 6.93 | 7.01 | 7.08 | us | `wakeup_g10`, extracted |
| Wake-up, gain 100, crossings | the same, seven crossings, op-amp without choppers | | | 27.44 | us | crossings, extracted |
| OUT error when READY rises | gain 100, +5 mV, against VCM + 100 vd | -0.799 | -0.654 | -0.572 | % | `wakeup`, extracted |
| READY margin after settling | both gains, -5 and +5 mV, range changes, supply ramp, and gain 100 at ss with CHOP = 1 | 0.422 | | | us | `ready`, `wakeup`, `wakeup_g10`, extracted |
| READY margin, hot | gain 10, ss at 85 C and 1.71 V | 0.363 | | | us | `wakeup_g10`, extracted |
| READY margin, crossings | gain 10, seven crossings, op-amp without choppers | 0.355 | | | us | crossings, extracted |
| Reference start-up | EN to the reference current within 5 % | 0.16 | 1.38 | 1.77 | us | `startup`, extracted |
| Outer loop phase margin | both ranges, pin held and released | 72.2 | 74.3 | 75.8 | deg | `stability`, extracted |
| Inner loop phase margin | XB as a follower | 62.6 | 67.3 | 70.0 | deg | `stability`, extracted |
| Active AVDD current | gain 100, +5 mV | 314 | 374 | 466 | uA | tt: `supply`; ss and ff: operating points of the `model` bench, extracted |
| Active AVDD current, crossings | seven crossings, op-amp without choppers | 352.8 | | 458.2 | uA | crossings, extracted |
| Powered-down AVDD current | EN low, ff at 85 C | | | 36.7 | nA | `supply`, extracted |
| Sequencer DVDD current | EN low, clock stopped, ff at 85 C | | | 6.7 | nA | `supply`, gate netlist of kit cells |
| Average AVDD current | one second of 100 Hz bursts, gain 100 | 0.93 | 1.12 | 1.40 | uA | `model`, model |
| Model error on wake-up | worst of EN to YA and EN to OUT within 0.1 %, both gains | -25.35 | -11.40 | +3.29 | % | `model`, model against extracted; misses the 15 % of the specification at ff (section 7) |

The specification sets the active current at tt only (450 uA or less). At ff the active current is 466 uA, and among the crossings it reaches 458.2 uA at ff, 85 C and 1.71 V (design review L3). These figures are stated here and are not bound by a row of the specification.

### 5.3 Input common-mode range

The gain rows were run with the bridge's common mode moved from 0.8 to 1.0 V with VCM held at 0.9 V (`signoff sim signoff/wetbridge.toml gain --corner tt,ss,ff --samples 0 --at bridge_cm=0.8,0.85,0.95,1.0`, four blocks extracted). The results are listed in the following table.

| Bridge common mode | Gain 10, tt | Gain 10, ss | Gain 10, ff | Gain 100, tt | Gain 100, ss | Gain 100, ff |
|--------------------|-------------|-------------|-------------|--------------|--------------|--------------|
| 0.80 V | -0.542 % | -0.794 % | -0.469 % | -1.043 % | -1.250 % | -0.956 % |
| 0.85 V | -0.204 % | -0.368 % | -0.147 % | -0.712 % | -0.836 % | -0.638 % |
| 0.90 V | -0.021 % | -0.172 % | +0.022 % | -0.535 % | -0.659 % | -0.473 % |
| 0.95 V | +0.108 % | -0.089 % | +0.143 % | -0.416 % | -0.612 % | -0.357 % |
| 1.00 V | +0.195 % | -0.252 % | +0.239 % | -0.346 % | -0.860 % | -0.267 % |

Both gain rows (within 1 % at gain 10 and 2 % at gain 100) hold from 0.8 to 1.0 V at every corner without mismatch. The row at 0.90 V is the nominal `gain` run of section 5.2. With mismatch, the ratiometric rows of section 5.2 cover the bridge's common mode at AVDD/2, 0.855 to 0.945 V.

### 5.4 Wake-up in detail

The wake-up times of the transistor channel (four blocks extracted) and of the model at each corner, from the `model` bench, are listed in the following table. YA is the output of XA behind the hold, taken within 0.1 % of its value before PULL falls, and OUT is taken within 0.1 % of its step from VCM. Both are counted from EN.

| Corner | YA, gain 100 | OUT, gain 100 | YA, gain 10 | OUT, gain 10 | Model error, worst |
|--------|--------------|---------------|-------------|--------------|--------------------|
| tt | 14.80 us (model 15.11) | 26.42 us (model 26.53) | 3.83 us (model 3.40) | 7.01 us (model 6.98) | -11.40 % |
| ss | 17.84 us (model 18.10) | 26.88 us (model 27.19) | 4.23 us (model 4.37) | 7.08 us (model 7.05) | +3.29 % |
| ff | 12.52 us (model 12.48) | 25.86 us (model 25.84) | 3.39 us (model 2.53) | 6.93 us (model 6.89) | -25.35 % |

The model misses the 15 % of the specification at ff, on YA at gain 10. The transistors' YA carries a slow tail of the bias settling after EN, which the junctions of the input chopper's wells excite (design notes, sections 1.11 and 2); the model has no such settling. OUT, the pin that the host samples, agrees within 1.2 % at every corner.

### 5.5 Average current against burst rate

Each burst holds EN high until one clock after READY, 29.5 us at gain 100, and the channel is powered down for the rest of the period. The average AVDD current of the model, with its tt parameters (`make model-bursts`, 20 bursts at each rate, gain 100 and +5 mV), is listed in the following table. It grows in proportion to the rate, because the active charge of a burst is far larger than the charge drawn while powered down.

| Burst rate | Average AVDD current |
|------------|----------------------|
| 10 Hz      | 0.137 uA |
| 30 Hz      | 0.358 uA |
| 100 Hz     | 1.118 uA |
| 300 Hz     | 3.335 uA |
| 1 kHz      | 10.93 uA |

The model takes its powered-down current from a transient of the channel, averaged from 16 to 24 us after EN falls from a held burst, as the `supply` bench measures it: 29.0 nA at tt (`model` bench, four blocks extracted). At 100 Hz the powered-down share is about 2.6 % of the average, and at 10 Hz about 21 %.

### 5.6 Noise of a sample

OUT is sampled once a burst, so each sample holds the noise of the whole loop bandwidth, while the host reads the band of respiration and pulse, 0.1 to 10 Hz. Both figures below are estimates from one .noise run from 0.1 Hz to 100 MHz at gain 100 (`noise` bench, `scripts/noise_bands.py`), because ngspice's devices make no noise in a transient. They are referred to the input through the gain at 10 Hz, were run with all four blocks extracted, and are listed in the following table.

| Figure | tt | ss | ff | Unit |
|--------|----|----|----|------|
| Noise of one sample, 0.1 Hz to 100 MHz (sample_uv) | 10.43 | 9.22 | 12.06 | uV rms |
| 0.1 to 10 Hz of samples at 100 bursts a second (lf_uv) | 5.03 | 4.50 | 5.75 | uV rms |
| of which the spectrum inside the band | 2.33 | 2.23 | 2.48 | uV rms |
| of which folded in from the images of the band | 4.46 | 3.92 | 5.19 | uV rms |
| 0.1 to 10 Hz of averages of two bursts with CHOP alternating (lf_chopped_uv, section 5.7) | 4.52 | 3.98 | 5.25 | uV rms |

One sample at tt holds 10.43 uV rms at the input, about 1.04 mV rms at OUT, which is twice the 0.1 % band of a full-scale step. Most of it lies between 10 kHz and 1 MHz. Sampling at 100 Hz folds every image of the 0.1 to 10 Hz band, at multiples of 100 Hz, into the band, so the folded share is larger than the in-band part of the spectrum. The two add in quadrature to lf_uv.

Averaging changes the two figures in different ways. What follows is reasoned from the sampled spectrum and was not simulated. Averaging N successive bursts divides the broadband noise of each averaged value by the square root of N, but it leaves lf_uv nearly unchanged, because the folded share is white across the band and the average filters only above 50/N Hz. Averaging N samples within one burst divides the folded share by up to the square root of N, as far as the samples are uncorrelated. Because the broadband noise reaches down to about 10 kHz, the samples must stand tens of microseconds apart for this, which lengthens each burst and raises the average current in proportion. The in-band part of the spectrum, mostly 1/f noise of the input devices, is reduced by neither kind of averaging.

### 5.7 Chopped mode

The offset rows were run at both levels of CHOP from two operating points of one run, so that both levels hold the same mismatch draw, and their mean is what a host gets by averaging two bursts. The figures of `signoff run signoff/wetbridge.toml` (four blocks extracted, gain 100, 30 samples a corner) are listed in the following table.

| Corner | Offset, CHOP = 0 | Offset, CHOP = 1 | Average of the two | Sigma of the average |
|--------|------------------|------------------|--------------------|----------------------|
| tt | -0.598 to +0.640 mV | -0.633 to +0.606 mV | -4.6 to +6.2 uV | 2.6 uV |
| ss | -0.600 to +0.651 mV | -0.644 to +0.610 mV | -5.7 to +7.5 uV | 3.2 uV |
| ff | -0.599 to +0.642 mV | -0.636 to +0.605 mV | -4.3 to +5.5 uV | 2.3 uV |

The average stays within the project row's 50 uV at every corner and within the 10 uV that the plan budgets for the errors that the choppers do not exchange (design notes, section 4). The 30 samples were read from each sample's log in `build/signoff/wetbridge/spec/offset`. Without mismatch, both gain rows give the same figures at CHOP = 1 as at CHOP = 0 to four digits (-0.020 % and -0.528 % at tt, -0.172 % and -0.657 % at ss, +0.024 % and -0.448 % at ff), and at ss, the slowest corner, the wake-up at gain 100 with CHOP = 1 settles at 26.88 us with a READY margin of 1.622 us and an error at READY of -0.799 %. Every other row at CHOP = 1 was run by `make chop-rows`, outside CI, on the same sources, and is listed in `doc/chopped_rows.md`: each is met but the model's wake-up, -25.35 % at ff as at CHOP = 0, and each figure without mismatch is within 0.8 % of its CHOP = 0 figure (most within 0.3 %) or, for the mismatch rows, within the spread of the samples (CMRR 97.0 dB worst at ss against 98.8 dB, drift +0.065 uV/C against -0.076 uV/C).

The noise that a host sees from 0.1 to 10 Hz is compared below, from the same `noise` runs as section 5.6 (estimates from .noise). In the chopped mode each averaged value holds two bursts 10 ms apart; the first-stage devices of both op-amps, which the choppers exchange, are weighted by sin²(pi f T) and every other source by cos²(pi f T), with T = 10 ms, and the images of the band at multiples of 50 Hz are folded in.

| Figure | tt | ss | ff | Unit |
|--------|----|----|----|------|
| Samples at 100 bursts a second, unchopped (lf_uv) | 5.03 | 4.50 | 5.75 | uV rms |
| Averages of two bursts with CHOP alternating (lf_chopped_uv) | 4.52 | 3.98 | 5.25 | uV rms |

Chopping removes the in-band 1/f share of the input stages (2.33 uV at tt), but each sample still holds its broadband noise, most of it from 10 kHz to 1 MHz, and sampling folds about 4.5 uV of it into the band at tt whether CHOP alternates or not. Averaging more samples, not chopping, is what reduces that share (section 5.6).

## 6 Curves

The curves below were made by `make datasheet` (`scripts/datasheet_plots.py`), which runs the decks of `benches/datasheet/` through `signoff sim sweeps/datasheet.toml` at tt on the four extracted blocks and plots what they write. Each plot names its corner, view and command.

The wake-up from EN at gain 100 and +5 mV is shown below. OUT is held at VCM until CONNECT, overshoots briefly and settles before READY rises.

![Wake-up transient](datasheet_wakeup.png)

The DC transfer at both gains is shown below, with the swing limits at which the incremental gain at gain 100 is still 98 or more.

![DC transfer](datasheet_transfer.png)

The input-referred noise density at gain 100 is shown below.

![Input noise](datasheet_noise.png)

The CMRR at gain 10 against frequency is shown below, for mismatch sample 21, the sample with the lowest CMRR at 1 kHz among the 30 tt samples of the `cmrr` row.

![CMRR](datasheet_cmrr.png)

The drawn blocks are listed in the following table, with their sizes from the built layouts and their areas from `signoff run` of each block.

| Cell | Size | Area |
|------|------|------|
| wb_mdoa (two in the channel) | 220.3 um by 116.0 um | 25,539 um2 |
| wb_feedback | 107.0 um by 126.3 um | 13,515 um2 |
| wb_hold | 33.4 um by 21.7 um | 724 um2 |
| wb_bias | 49.5 um by 68.0 um | 3,365 um2 |

The layouts of the op-amp, the string, the hold and the reference, as their scripts in `scripts/layout/` draw them, are shown below in that order.

![Op-amp layout](wb_mdoa_layout.png)

![String layout](wb_feedback_layout.png)

![Hold layout](wb_hold_layout.png)

![Reference layout](wb_bias_layout.png)

## 7 Sign-off status

`signoff run` ends SIGNOFF PASS on the four drawn blocks alone (`signoff/wb_mdoa.toml`, `signoff/wb_feedback.toml`, `signoff/wb_hold.toml` and `signoff/wb_bias.toml`), each with zero DRC errors in KLayout and Magic and an LVS match, on the sources of this commit. The channel (`signoff/wetbridge.toml`) ends SIGNOFF OPEN, which is not a sign-off. Every binding row of the specification but one is met at each of its corners on the four extracted blocks, the rows at CHOP = 1 among them, and the sequencer's testbench, reset test and stock flow rows are met. The model's wake-up misses the 15 % that the specification sets at ff (-25.35 %, section 5.4); that row was met before the choppers were drawn and stands in the pending list with three recorded attempts. The five planted faults (three in circuits, one in the layout, one in the logic) are each caught.
