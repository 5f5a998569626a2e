# ==============================================================================
# wb_feedback_devices.tcl: kit-drawn string unit of wb_feedback
# ==============================================================================

if {![info exists ::env(LAYOUT_DEVICES)]} {
    puts stderr "wb_feedback_devices.tcl: LAYOUT_DEVICES names no output file"
    exit 1
}

load wb_feedback_devices

# One unit of the string, as spice/wb_feedback.spice gives it, with the kit's
# end contacts and no guard ring of its own: the layout script places every
# unit and dummy as a copy of this cell.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 unit w 5.73 l 17 guard 0

select top cell
gds write $::env(LAYOUT_DEVICES)
quit -noprompt
