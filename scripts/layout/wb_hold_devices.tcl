# ==============================================================================
# wb_hold_devices.tcl: kit-drawn transistors of wb_hold
# ==============================================================================

if {![info exists ::env(LAYOUT_DEVICES)]} {
    puts stderr "wb_hold_devices.tcl: LAYOUT_DEVICES names no output file"
    exit 1
}

load wb_hold_devices

# Each device is drawn by the shared proc, without a guard ring and renamed.
source [file join [file dirname [info script]] switch_device.tcl]

# Series gate in 10 um fingers. At this length the generator contacts the
# gates above and below in turn.
device series_n 0  sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 5
device series_p 20 sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 15

# body ties
device tie_n 40 sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 topc 1 botc 0
device tie_p 45 sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 topc 1 botc 0

# pull gate, one finger each with its gate contact below
device pull_n 50 sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 1 topc 0 botc 1
device pull_p 55 sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 1 topc 0 botc 1

select top cell
gds write $::env(LAYOUT_DEVICES)
quit -noprompt
