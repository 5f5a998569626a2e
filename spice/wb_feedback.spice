* ==============================================================================
* wb_feedback.spice: feedback string with range-select gates
* ==============================================================================

.subckt wb_feedback AVDD VSS TOP VCM FB G100 G100_N

* ------------------------------------------------------------------------------
* String of 50 equal units, VCM end first
* ------------------------------------------------------------------------------
* Every unit is the same device, so the end resistance cancels in both ratios.
* Tap T1 (beta 0.02) follows unit 1, tap T10 (beta 0.2) follows unit 10.
XR0     VCM    T1     VSS    sky130_fd_pr__res_high_po w=5.73 l=17   $ 1 kOhm, w=5.73 for 0.25 % matching
XR1     T1     S2     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR2     S2     S3     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR3     S3     S4     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR4     S4     S5     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR5     S5     S6     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR6     S6     S7     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR7     S7     S8     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR8     S8     S9     VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR9     S9     T10    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR10    T10    S11    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR11    S11    S12    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR12    S12    S13    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR13    S13    S14    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR14    S14    S15    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR15    S15    S16    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR16    S16    S17    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR17    S17    S18    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR18    S18    S19    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR19    S19    S20    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR20    S20    S21    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR21    S21    S22    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR22    S22    S23    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR23    S23    S24    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR24    S24    S25    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR25    S25    S26    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR26    S26    S27    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR27    S27    S28    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR28    S28    S29    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR29    S29    S30    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR30    S30    S31    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR31    S31    S32    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR32    S32    S33    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR33    S33    S34    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR34    S34    S35    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR35    S35    S36    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR36    S36    S37    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR37    S37    S38    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR38    S38    S39    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR39    S39    S40    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR40    S40    S41    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR41    S41    S42    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR42    S42    S43    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR43    S43    S44    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR44    S44    S45    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR45    S45    S46    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR46    S46    S47    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR47    S47    S48    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR48    S48    S49    VSS    sky130_fd_pr__res_high_po w=5.73 l=17
XR49    S49    TOP    VSS    sky130_fd_pr__res_high_po w=5.73 l=17

* ------------------------------------------------------------------------------
* Range gates
* ------------------------------------------------------------------------------
* Near 0.9 V at ss and -20 C the PMOS is off and the NMOS is barely on, so both
* sides are wide to hold the T10 pole with the 5 pF input of XB above 2.4 MHz.
XMN100  T1     G100    FB     VSS   sky130_fd_pr__nfet_01v8 w=100  l=0.15 ad=29    as=29    pd=200.6  ps=200.6   $ 2 kOhm at 0.95 V, ss
XMP100  T1     G100_N  FB     AVDD  sky130_fd_pr__pfet_01v8 w=100  l=0.15 ad=29    as=29    pd=200.6  ps=200.6   $ matches the NMOS
XMN10   T10    G100_N  FB     VSS   sky130_fd_pr__nfet_01v8 w=100  l=0.15 ad=29    as=29    pd=200.6  ps=200.6   $ 2 kOhm at 0.95 V, ss
XMP10   T10    G100    FB     AVDD  sky130_fd_pr__pfet_01v8 w=100  l=0.15 ad=29    as=29    pd=200.6  ps=200.6   $ matches the NMOS

.ends wb_feedback
