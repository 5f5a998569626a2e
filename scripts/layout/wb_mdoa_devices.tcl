# ==============================================================================
# wb_mdoa_devices.tcl: kit-drawn compensation devices of wb_mdoa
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

select top cell
gds write $::env(LAYOUT_DEVICES)
quit -noprompt
