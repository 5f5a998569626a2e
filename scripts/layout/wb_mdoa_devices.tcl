# ==============================================================================
# wb_mdoa_devices.tcl: kit-drawn devices of wb_mdoa
# ==============================================================================

if {![info exists ::env(LAYOUT_DEVICES)]} {
    puts stderr "wb_mdoa_devices.tcl: LAYOUT_DEVICES names no output file"
    exit 1
}

load wb_mdoa_devices

# Miller capacitor unit, 27 um by 27 um
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 capacitor w 27 l 27 nx 1 ny 1

# zero resistor, no guard ring of its own
box 60um 0 60um 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 resistor l 28 guard 0

# Chopper switches, drawn by the shared proc without guard rings and renamed.
# At l = 0.15 the generator contacts the gates above and below in turn.
source [file join [file dirname [info script]] switch_device.tcl]

device switch_input_n  100 sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 4
device switch_input_p  110 sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 6
device switch_drain_n  120 sky130_fd_pr__nfet_01v8 w 5  l 0.15 nf 2
device switch_mirror_p 130 sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 1

select top cell
gds write $::env(LAYOUT_DEVICES)
quit -noprompt
