# Rows of the channel with CHOP = 1

Written by `make chop-rows` from `build/signoff/chop_rows/spec/table.md`, the table of
`signoff sim signoff/wetbridge.toml gain swing cmrr noise stability drift wakeup wakeup_g10 supply startup ready model --at chop=1`; do not edit it by hand.
The runs simulate the four extracted blocks. Each row is given at its own corners and samples,
and a row that the run missed is listed with the status missed. signoff says "on the schematic"
for a row of a whole-IP transient because the top level is not drawn; its four blocks are extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error of OUT when READY rises, against VCM + 100 vd, gain 100, +5 mV, whole IP with the sequencer | at least -2, at most 2 | -0.65406 | % | tt chop=1.0 | -0.65406 | -0.65406 | met on the schematic |
| error of OUT when READY rises, against VCM + 100 vd, gain 100, +5 mV, whole IP with the sequencer | at least -2, at most 2 | -0.79932 | % | ss chop=1.0 | -0.79932 | -0.57166 | met on the schematic |
| DC gain error at gain 10, from the outputs at -5 mV and +5 mV | at least -1, at most 1 | -0.17238 | % | ss chop=1.0 | -0.17238 | 0.024394 | met |
| DC gain error at gain 100, from the outputs at -5 mV and +5 mV | at least -2, at most 2 | -0.65651 | % | ss chop=1.0 | -0.65651 | -0.44801 | met |
| highest OUT at gain 100 where the incremental gain is still at least 98 | at least 1.55 | 1.5655 | V | ff chop=1.0 vdd=1.71 | 1.5655 | 1.59 | met |
| lowest OUT at gain 100 where the incremental gain is still at least 98 | at most 0.25 | 0.21975 | V | ff chop=1.0 vdd=1.71 | 0.16545 | 0.21975 | met |
| common-mode rejection at 1 kHz, gain 10, every sample of the mismatch run | at least 66 | 97.008 | dB | ss chop=1.0 sample 11 | 97.008 | 121.73 | met |
| EN to OUT within 0.1 % of its final value, gain 100, +5 mV | at most 40 | 26.882 | us | ss chop=1.0 | 25.866 | 26.882 | met on the schematic |
| input-referred noise at 1 kHz, gain 100, from .noise | at most 80 | 60.03 | nV/rtHz | ff chop=1.0 | 54.054 | 60.03 | met |
| AVDD current while active, from a transient | at most 450 | 373.59 | uA | tt chop=1.0 | 373.59 | 373.59 | met on the schematic |
| AVDD current while EN is low, from a transient | at most 200 | 36.65 | nA | ff chop=1.0 | 36.65 | 36.65 | met on the schematic |
| DVDD current while EN is low, reported without a limit | no limit | 6.711 | nA | ff chop=1.0 | 6.711 | 6.711 | measured on the schematic (stretch) |
| phase margin of the loop through XA, string and XB, worst of both ranges with the pin held and released | at least 45 | 72.218 | deg | ff chop=1.0 | 72.218 | 75.781 | met |
| phase margin of the unity-gain loop of XB | at least 45 | 62.46 | deg | ff chop=1.0 | 62.46 | 69.854 | met |
| EN rising to the reference current within 5 % of its final value | at most 10 | 1.773 | us | ss chop=1.0 | 0.1577 | 1.773 | met |
| AVDD ramp with EN high, from 90 % of the supply to the reference current within 5 % of its final value | at most 10 | 0 | us | tt chop=1.0 | 0 | 0 | met |
| wake-up of the real-number model against the transistors at the same corner | at least -15, at most 15 | -25.349 | % | ff chop=1.0 | -25.349 | 3.288 | missed |
| average AVDD current over one second of 100 Hz bursts, from the model, reported without a limit | no limit | 1.119 | uA | tt chop=1.0 | 0.92841 | 1.3984 | measured (stretch) |
| offset drift from -20 to 85 C, every sample of the mismatch run | at least -5, at most 5 | 0.064856 | uV/C | tt chop=1.0 sample 2 | -0.049784 | 0.064856 | met (stretch) |
| EN to OUT within 0.1 % of its final value, gain 10, +5 mV | at most 20 | 7.0813 | us | ss chop=1.0 | 6.9324 | 7.0813 | met on the schematic (stretch) |
| READY rises after OUT is within 0.1 %: -5 mV in each range, a range change each way, and a supply ramp with EN high | at least 0 | 0.42216 | us | ss chop=1.0 ready_case=4 | 0.42216 | 3.0779 | met on the schematic |
| READY rises after OUT is within 0.1 %, gain 100, +5 mV | at least 0 | 1.6215 | us | ss chop=1.0 | 1.6215 | 2.6369 | met on the schematic |
| READY rises after OUT is within 0.1 %, gain 10, +5 mV | at least 0 | 0.42217 | us | ss chop=1.0 | 0.42217 | 0.57035 | met on the schematic |
| READY rises after OUT is within 0.1 %, gain 10, +5 mV, slow process at 85 C and 1.71 V | at least 0 | 0.36246 | us | ss chop=1.0 temp=85 | 0.36246 | 0.36246 | met on the schematic |
| input-referred noise of one sample: output noise from 0.1 Hz to 100 MHz over the in-band gain, gain 100, reported | no limit | 10.43 | uV | tt chop=1.0 | 9.2176 | 12.062 | measured (stretch) |
| input noise from 0.1 to 10 Hz of samples taken at 100 bursts a second, folded broadband share included, gain 100, reported | no limit | 5.0336 | uV | tt chop=1.0 | 4.503 | 5.754 | measured (stretch) |
| input noise from 0.1 to 10 Hz of the average of two bursts with CHOP alternating, 50 pairs a second, folded broadband share included, gain 100, reported | no limit | 4.5215 | uV | tt chop=1.0 | 3.9782 | 5.2504 | measured (stretch) |
| DC gain error at gain 10 with the bridge's common mode at AVDD/2, every sample of the mismatch run | at least -1, at most 1 | -0.8399 | % | ss chop=1.0 sample 23 | -0.8399 | 0.40359 | met |
| DC gain error at gain 100 with the bridge's common mode at AVDD/2, every sample of the mismatch run | at least -2, at most 2 | -1.3764 | % | ss chop=1.0 sample 23 | -1.3764 | 0.16315 | met |
| DC gain error at gain 10 over the mismatch samples: string units and tail gm ratio | at least -1, at most 1 | -0.42821 | % | tt chop=1.0 sample 23 | -0.42821 | 0.29548 | met (stretch) |
| DC gain error at gain 100 over the mismatch samples: string units and tail gm ratio | at least -2, at most 2 | -1.0045 | % | tt chop=1.0 sample 23 | -1.0045 | 0.0041073 | met (stretch) |
| DC gain error at gain 10 with CHOP = 1 | at least -1, at most 1 | -0.17238 | % | ss chop=1.0 | -0.17238 | 0.024394 | met |
| DC gain error at gain 100 with CHOP = 1 | at least -2, at most 2 | -0.65651 | % | ss chop=1.0 | -0.65651 | -0.44801 | met |
| EN to OUT within 0.1 % of its final value, gain 100, +5 mV, CHOP = 1 | at most 40 | 26.882 | us | ss chop=1.0 | 26.882 | 26.882 | met on the schematic |
| READY rises after OUT is within 0.1 %, gain 100, +5 mV, CHOP = 1 | at least 0 | 1.6215 | us | ss chop=1.0 | 1.6215 | 1.6215 | met on the schematic |
| error of OUT when READY rises, gain 100, +5 mV, CHOP = 1 | at least -2, at most 2 | -0.79932 | % | ss chop=1.0 | -0.79932 | -0.79932 | met on the schematic |
